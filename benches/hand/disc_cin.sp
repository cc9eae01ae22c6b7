* disc_cin -- kabrel_disc load on INN (sh_out) at 100 MHz, INP = 0.61 V through 1 kOhm, INN at 0.70, 0.61, 0.48 V
.include corner_tt.inc
.include ../../ip/kabrel_bias.spice
.include ../../ip/kabrel_disc.spice

* SUPPLY, VTH AND INN
Vdd   vdd 0 {vdd}
Vth   vth 0 0.61
Rth   vth inp 1k                                 ; bench source impedance of VTH
Vinn  inn 0 dc 0.70 ac 1

* BIAS AND BLOCK
Xb    ibc ibs ibd vdd vdd 0 kabrel_bias
XLc   ibc ibc 0 0 sg13_lv_nmos w=2u l=1u         ; CSA-like diode load
XLs   ibs ibs 0 0 sg13_lv_nmos w=2u l=1u         ; shaper-like diode load
Xd    inp inn out ibd vdd 0 kabrel_disc
Cl    out 0 10f
.options method=gear reltol=1e-4

* CAPACITANCE AT EACH INN LEVEL
.control
foreach vin 0.70 0.61 0.48
  alter Vinn dc=$vin
  ac lin 1 100meg 100meg
  let cin = -imag(i(Vinn))/(2*pi*100e6)*1e15
  echo "cin_fF at INN = $vin : $&cin"
end
.endc
.end
