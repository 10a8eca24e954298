* hulltab timed path {{path}}, input {{edge}}, at {{corner}}
.lib "{{models}}" {{section}}
.temp {{temp}}

* Gear integration with tight truncation and Newton tolerances, as in the arc testbench.
.options method=gear reltol=1e-5 trtol=0.15

* CELLS
{{subckts}}

* SUPPLIES
vvpwr vpwr 0 {{vdd}}
vvpb vpb 0 {{vdd}}
vvgnd vgnd 0 0
vvnb vnb 0 0

* SIDE INPUTS
{{sides}}

* PATH INPUT
{{input}}

* FINAL LOAD
cload {{output}} 0 {{load}}

* PATH AND FANOUT
{{instances}}
.end
