* hulltab delay-matched pin capacitance testbench for {{cell}} driven by {{driver}} at {{corner}}
.lib "{{models}}" {{section}}
.temp {{temp}}

* Same integration settings as the arc testbench, so that both see the same delays.
.options method=gear reltol=1e-5 trtol=0.15

* CELLS
{{netlists}}

* SUPPLIES
vvpwr vpwr 0 {{vdd}}
vvpb vpb 0 {{vdd}}
vvgnd vgnd 0 0
vvnb vnb 0 0

* DRIVERS
* Every input of the cell has its own driver. The probe driver sees the same input edge as
* the driver of the pin under test and drives cmatch alone.
{{drivers}}
cmatch probe 0 1f

* OUTPUT LOADS
{{loads}}

xdut {{ports}} {{cell}}
.end
