* hulltab arc and pin capacitance testbench for {{cell}} at {{corner}}
.lib "{{models}}" {{section}}
.temp {{temp}}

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
