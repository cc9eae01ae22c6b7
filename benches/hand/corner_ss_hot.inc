* Hand-run corner header (ss_hot): kit models, supply and temperature, as signoff's corner ss_hot.
* For block benches run outside signoff (operating points, crossings); signoff supplies its own.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp 85
.param vdd=1.08
