* a221oi_1 A1 falling, Y rising, from the DC operating point with A1 high
* Fill {{models}}, {{netlist}} and {{slew}} (ns), then run: ngspice -b a221oi_1_a1_rise.sp
.lib "{{models}}" tt
.temp 25
.options method=gear reltol=1e-5 trtol=0.15
.include "{{netlist}}"

* SUPPLIES
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0

* INPUTS
* The kit's slews run from 20 to 80 percent of the swing, so the full ramp is slew / 0.6.
.param ramp = {{{slew}}n / 0.6}
va1 a1 0 pwl(0 1.8 10p 1.8 {10p + ramp} 0)
va2 a2 0 1.8
vb1 b1 0 1.8
vb2 b2 0 0
vc1 c1 0 0

* LOAD
cload y 0 0.5f

xdut a1 a2 b1 b2 c1 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a221oi_1

.tran 0.1p 2n
.meas tran cell_rise trig v(a1) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.meas tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
.end
