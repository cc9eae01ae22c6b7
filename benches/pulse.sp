kabrel pulse: one 1000-electron hit in range A and in range B, peak, range ratio and recovery

* One hit per range, 1 ns into frame 2 after 20 ns at rest; the run reaches the peak + 40 ns.
.param tframe=10e-9
.param qhit=160e-18 ihit={qhit/1.8e-9} thit={2*tframe+1e-9}
.param vref=0.70 vth={vref-0.09}

.include $ROOT/ip/kabrel_channel.spice

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
Vref vref_s 0 {vref}
Vth vth_s 0 {vth}

* RANGE A
Xa ina rga vrefa vtha douta vdd vdd 0 kabrel_channel
Cdeta ina 0 50f
Ihita ina 0 PWL(0 0 {thit} 0 {thit+100e-12} {ihit} {thit+1.8e-9} {ihit} {thit+1.9e-9} 0)
Rrefa vref_s vrefa 1k
Rtha vth_s vtha 1k
Vrga rga_s 0 0
Rrga rga_s rga 1k
Cloada douta 0 10f

* RANGE B
Xb inb rgb vrefb vthb doutb vdd vdd 0 kabrel_channel
Cdetb inb 0 50f
Ihitb inb 0 PWL(0 0 {thit} 0 {thit+100e-12} {ihit} {thit+1.8e-9} {ihit} {thit+1.9e-9} 0)
Rrefb vref_s vrefb 1k
Rthb vth_s vthb 1k
Vrgb rgb_s 0 {vdd}
Rrgb rgb_s rgb 1k
Cloadb doutb 0 10f

* HIT TIME IN NS, FOR THE POST SCRIPT
Vth_mark thmark 0 {thit*1e9}
Rth_mark thmark 0 1meg

* RUN
.options method=gear reltol=1e-4
.save v(xa.sh_out) v(xb.sh_out) v(xa.csa_out) v(xb.csa_out) v(vrefa) v(thmark)
.tran 10p {thit+55e-9} 0 50p

* RECORD FOR TOOLS/POST_PULSE.PY
.control
set wr_vecnames
set wr_singlescale
run
wrdata pulse.dat v(xa.sh_out) v(xb.sh_out) v(xa.csa_out) v(xb.csa_out) v(vrefa) v(thmark)
.endc
.end
