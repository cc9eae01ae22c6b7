* Hand-run corner header (ff_cold): kit models, supply and temperature, as signoff's corner ff_cold.
* For block benches run outside signoff (operating points, crossings); signoff supplies its own.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp 0
.param vdd=1.32
