* csa_noise: ENC estimate of kabrel_csa alone, range A, behind an ideal CR-RC weighting
.include corner_tt.inc
.include ../../ip/kabrel_csa.spice
.options method=gear reltol=1e-4

* CSA, DETECTOR AND 1000 E- HIT
VDD vdd 0 {vdd}
IIB vdd ib 10u
Cdet in 0 50f
Ihit in 0 dc 0 ac 1 pwl(0 0 1n 0 1.1n 88.9n 2.8n 88.9n 2.9n 0)
Cload out 0 100f
xcsa in out loop loop 0 ib vdd 0 kabrel_csa

* IDEAL CR-RC WEIGHTING
* tauHP 1.6 ns and tauLP 0.9 ns, the shaper's nominal time constants, without its own noise
Ehp a 0 out 0 1
Chp a b 1p
Rhp b 0 1.6k
Elp c 0 b 0 1
Rlp c shp 900
Clp shp 0 1p

* ENC: RMS NOISE OVER PEAK PER ELECTRON
.control
noise v(shp) ihit dec 20 1e4 2e10 1
setplot noise2
let vr = onoise_total*1e6
echo "noise.vrms_uv = $&vr"
set vrs = "$&vr"
tran 5p 15n
meas tran b0 find v(shp) at=0.95n
meas tran pk max v(shp) from=1n to=12n
let pkm = (pk - b0)*1000
echo "noise.peak_1000e_mv = $&pkm"
let enc = $vrs*1e-6/((pk - b0)/1000)
echo "noise.enc_csa_e = $&enc"
.endc
.end
