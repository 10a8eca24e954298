* hulltab disable delay of {{cell}} {{pin}} from {{enable}}, {{pin}} driven {{driven}} before, by resistive pull at {{corner}}
.lib "{{models}}" {{section}}
.temp {{temp}}
.include "{{netlist}}"

* Gear integration with tight tolerances and a fixed largest step. A quarter of the step moved
* no delay by more than 0.01 ps.
.options num_threads=1 method=gear reltol=1e-5 trtol=0.15

* SUPPLIES
vvpwr vpwr 0 {{vdd}}
vvpb vpb 0 {{vdd}}
vvgnd vgnd 0 0
vvnb vnb 0 0

* DATA INPUTS
{{inputs}}

* ENABLE
* xheld stays enabled, so that zheld carries the driven level for the whole transient.
venable enable 0 pwl(0 {{enabled}} {{start}} {{enabled}} {{end}} {{disabled}})
vheld held 0 {{enabled}}

* PULL AND LOADS
* Each copy is pulled to the opposite rail through {{pull}} ohm. A pull draws about a tenth
* of its driver's on current, which for ebufn_2 at tt is 352 uA driven low and 121 uA driven
* high (Z held at the opposite rail by a source), hence 51k and 150k. The driver then holds Z
* within 52 mV of its rail. At 10k ebufn_2 leaves Z at 250 mV driven low and at 1.03 V driven
* high. A weaker pull shows more of the charge that ebufn_2's pull-up stack still feeds into Z
* after TE_B has switched: driven high at a 10 ps slew, with 3.12 fF taken as Cz, the release
* came out at 120 ps at 150k and 239 ps at 300k, against 29 ps with Z held by a source.
vrail rail 0 {{rail}}
r1 z1 rail {{pull}}
r2 z2 rail {{pull}}
rheld zheld rail {{pull}}
c1 z1 0 {{load1}}
c2 z2 0 {{load2}}

* DELAY
* Z leaves its driven level by a tenth of the swing at release1 (load1) and release2 (load2).
* The pull's own term grows as R (C + Cz) ln(10/9), Cz being the pin's own capacitance in the
* deck's off state, which hulltab matches in ngspice and takes out after the run, so the
* driver's release is delay1 - (load1 + Cz) (delay2 - delay1) / (load2 - load1).
bthreshold threshold 0 v = v(zheld) {{away}} {{move}}
.tran {{step}} {{stop}} 0 {{max_step}}
.meas tran driven find v(zheld) at={{start}}
.meas tran enable_cross when v(enable)={{input_threshold}} {{enable_edge}}=1
.meas tran release1 when v(z1)=v(threshold) {{output_edge}}=1
.meas tran release2 when v(z2)=v(threshold) {{output_edge}}=1
.meas tran delay1 param='release1-enable_cross'
.meas tran delay2 param='release2-enable_cross'

* CELLS UNDER TEST
{{instances}}
.end
