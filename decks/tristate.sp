* hulltab three-state arc and pin capacitance testbench for {{cell}} at {{corner}}
.lib "{{models}}" {{section}}
.temp {{temp}}

* Gear integration with the tolerances of the arc testbench.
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

* OUTPUT HOLDS
* A switch ties each three-state output to its own source. An enable point closes it through
* the operating point, where the output would otherwise float, and opens it before the enable
* moves. A disable point keeps it closed with the source at the rail opposite to the driven
* one, so that the driver's on current flows through the source until it turns off. Every other
* point keeps it open, which leaves 1e12 ohm on the output.
.model hold sw vt=0.5 vh=0 ron=1 roff=1e12
{{holds}}

xdut {{ports}} {{cell}}
.end
