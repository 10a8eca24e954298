* hulltab stage testbenches of timed path {{path}}, path input {{edge}}, at {{corner}}
.lib "{{models}}" {{section}}
.temp {{temp}}

* Gear integration with tight truncation and Newton tolerances, as in the arc testbench.
.options method=gear reltol=1e-5 trtol=0.15

* CELLS
{{subckts}}

* STAGE TESTBENCHES
* In each stage subcircuit, vcopy repeats the path transient's waveform at the stage input on
* the path's time base. It drives the stage as placed in the path, with everything after it,
* and a copy of the stage into ccap. vramp drives a second copy into cramp. ccap and cramp
* hold the written pin capacitance of the stage's receivers, and the final load after the
* last stage.
{{benches}}

* SUPPLIES
vvpwr vpwr 0 {{vdd}}
vvpb vpb 0 {{vdd}}
vvgnd vgnd 0 0
vvnb vnb 0 0

* STAGES
{{instances}}
.end
