* disc_op -- kabrel_disc operating points at ss_cold (1.08 V, 0 C), channel quiescent state
.include corner_ss_cold.inc
.include ../../ip/kabrel_bias.spice
.include ../../ip/kabrel_disc.spice

* SUPPLY AND INPUTS
Vdd   vdd 0 {vdd}
Vth   vth 0 0.61
Rth   vth inp 1k
Vinn  inn 0 0.70

* BIAS AND BLOCK
Xb    ibc ibs ibd vdd vdd 0 kabrel_bias
XLc   ibc ibc 0 0 sg13_lv_nmos w=2u l=1u         ; CSA-like diode load
XLs   ibs ibs 0 0 sg13_lv_nmos w=2u l=1u         ; shaper-like diode load
Xd    inp inn out ibd vdd 0 kabrel_disc
Cl    out 0 10f

* INN AT THE BASELINE, THEN AT A HIT PEAK
.control
op
echo "--- INN = 0.70 V (baseline) ---"
print v(ibd) v(xd.tail) v(xd.vc) v(xd.da) v(xd.db) v(xd.a) v(xd.b) v(xd.c) v(xd.o1) v(out)
print @n.xd.xmb.nsg13_lv_nmos[ids] @n.xd.xmb.nsg13_lv_nmos[vds] @n.xd.xmb.nsg13_lv_nmos[vdss]
print @n.xd.xmt.nsg13_lv_nmos[ids] @n.xd.xmt.nsg13_lv_nmos[vds] @n.xd.xmt.nsg13_lv_nmos[vdss]
print @n.xd.xm1.nsg13_lv_nmos[ids] @n.xd.xm1.nsg13_lv_nmos[vds] @n.xd.xm1.nsg13_lv_nmos[vdss]
print @n.xd.xm2.nsg13_lv_nmos[ids] @n.xd.xm2.nsg13_lv_nmos[vds] @n.xd.xm2.nsg13_lv_nmos[vdss]
print @n.xd.xmc1.nsg13_lv_nmos[ids] @n.xd.xmc1.nsg13_lv_nmos[vds] @n.xd.xmc1.nsg13_lv_nmos[vdss]
print @n.xd.xmc2.nsg13_lv_nmos[ids] @n.xd.xmc2.nsg13_lv_nmos[vds] @n.xd.xmc2.nsg13_lv_nmos[vdss]
print @n.xd.xmv.nsg13_lv_nmos[ids] @n.xd.xmv.nsg13_lv_nmos[vgs]
print @n.xd.xm9.nsg13_lv_nmos[ids] @n.xd.xm9.nsg13_lv_nmos[vds] @n.xd.xm9.nsg13_lv_nmos[vdss]
print @n.xd.xd21.nsg13_lv_pmos[ids] @n.xd.xd21.nsg13_lv_pmos[vds] @n.xd.xd21.nsg13_lv_pmos[vdss]
print @n.xd.xd22.nsg13_lv_pmos[ids] @n.xd.xd22.nsg13_lv_pmos[vds] @n.xd.xd22.nsg13_lv_pmos[vdss]
print @n.xd.xm21.nsg13_lv_nmos[ids] @n.xd.xm21.nsg13_lv_nmos[vds] @n.xd.xm21.nsg13_lv_nmos[vdss]
print @n.xd.xm22.nsg13_lv_nmos[ids] @n.xd.xm22.nsg13_lv_nmos[vds] @n.xd.xm22.nsg13_lv_nmos[vdss]
print @n.xd.xm7.nsg13_lv_pmos[ids] @n.xd.xm7.nsg13_lv_pmos[vds] @n.xd.xm7.nsg13_lv_pmos[vdss]
print @n.xd.xm8.nsg13_lv_pmos[ids] @n.xd.xm8.nsg13_lv_pmos[vds] @n.xd.xm8.nsg13_lv_pmos[vdss]
alter Vinn dc=0.48
op
echo "--- INN = 0.48 V (hit) ---"
print v(ibd) v(xd.tail) v(xd.vc) v(xd.da) v(xd.db) v(xd.a) v(xd.b) v(xd.c) v(xd.o1) v(out)
print @n.xd.xmt.nsg13_lv_nmos[ids] @n.xd.xmt.nsg13_lv_nmos[vds] @n.xd.xmt.nsg13_lv_nmos[vdss]
print @n.xd.xm1.nsg13_lv_nmos[ids] @n.xd.xm1.nsg13_lv_nmos[vds] @n.xd.xm1.nsg13_lv_nmos[vdss]
print @n.xd.xm2.nsg13_lv_nmos[ids] @n.xd.xm2.nsg13_lv_nmos[vds] @n.xd.xm2.nsg13_lv_nmos[vdss]
print @n.xd.xmc1.nsg13_lv_nmos[ids] @n.xd.xmc1.nsg13_lv_nmos[vds] @n.xd.xmc1.nsg13_lv_nmos[vdss]
print @n.xd.xmc2.nsg13_lv_nmos[ids] @n.xd.xmc2.nsg13_lv_nmos[vds] @n.xd.xmc2.nsg13_lv_nmos[vdss]
.endc
.end
