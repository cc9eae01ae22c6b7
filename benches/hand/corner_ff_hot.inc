* Hand-run corner header (ff_hot): kit models, supply and temperature, as signoff's corner ff_hot.
* For block benches run outside signoff (operating points, crossings); signoff supplies its own.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp 85
.param vdd=1.32
