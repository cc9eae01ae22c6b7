.subckt kabrel_channel IN RANGE VREF VTH DOUT VDD VDD_SU VSS
* BIAS
xbias ib_csa ib_sh ib_disc VDD_SU VDD VSS kabrel_bias

* CSA, LOOP TO FB
xcsa IN csa_out csa_loop csa_loop RANGE ib_csa VDD VSS kabrel_csa

* SHAPER, OUT TO FB
xsh csa_out sh_out sh_out VREF ib_sh VDD VSS kabrel_shaper

* DISCRIMINATOR
xdisc VTH sh_out DOUT ib_disc VDD VSS kabrel_disc

* WIRES BETWEEN THE BLOCKS
* Each drawn block carries its own wiring in its extracted view; these are the wires that join
* the blocks, from the floorplan in ip/kabrel_channel.md.
Cw_in       IN       VSS {cw_in}        $ bump's via stack and 20 um of Metal5 to the CSA's IN pin
Cw_csa_loop csa_loop VSS {cw_csa_loop}  $ LOOP-FB strap, 83 um of Metal5 round IN, drawn and extracted
Cw_csa_out  csa_out  VSS {cw_csa_out}   $ 23 um of Metal4, CSA OUT up to the shaper's IN
Cw_sh_out   sh_out   VSS {cw_sh_out}    $ 1 um OUT-FB strap, 20 um to the discriminator's pair
Cw_ib_csa   ib_csa   VSS {cw_ib_csa}    $ 88 um of Metal3, bias down to the CSA's top edge
Cw_ib_sh    ib_sh    VSS {cw_ib_sh}     $ 60 um of Metal3, bias to the shaper's top edge
Cw_ib_disc  ib_disc  VSS {cw_ib_disc}   $ 20 um of Metal3, bias to the discriminator below it
Cw_vref     VREF     VSS {cw_vref}      $ 57 um of Metal3 from the channel's edge
Cw_vth      VTH      VSS {cw_vth}       $ 30 um of Metal3 from the channel's edge
Cw_range    RANGE    VSS {cw_range}     $ 65 um of Metal3 from the channel's edge
.ends kabrel_channel

* WIRE LOADS
* Global, so that a bench that wires blocks on its own (benches/model/shaper_step.sp) uses the same.
.param cw_in=2.0f cw_csa_loop=2.9f cw_csa_out=1.4f cw_sh_out=1.4f
.param cw_ib_csa=5.8f cw_ib_sh=4.0f cw_ib_disc=1.3f
.param cw_vref=3.8f cw_vth=2.0f cw_range=4.3f
