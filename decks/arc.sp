* hulltab arc and pin capacitance testbench for {{cell}} at {{corner}}
.lib "{{models}}" {{section}}
.temp {{temp}}

* Gear integration with tight truncation and Newton tolerances. At ngspice's defaults a
* 1.3 ns input ramp on a221oi_1 C1 gave a 22.3 ps fall delay against 16.3 ps converged, and
* reltol=1e-4 still moved clkinv_8's fall slew at 1.5 ns by 0.9 ps at half the step.
.options method=gear reltol=1e-5 trtol=0.15

* CELL UNDER TEST
{{netlist}}

* SUPPLIES
vvpwr vpwr 0 {{vdd}}
vvpb vpb 0 {{vdd}}
vvgnd vgnd 0 0
vvnb vnb 0 0

* INPUT SOURCES
{{inputs}}

* OUTPUT LOADS
{{loads}}

xdut {{ports}} {{cell}}
.end
