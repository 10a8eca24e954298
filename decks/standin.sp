* hulltab stand-in {{cell}} {{arc}} {{timing_type}}, {{edge}} output, {{point}} point at {{corner}}
.lib "{{models}}" {{section}}
.temp {{temp}}

* Same integration options as the arc testbench, with a fixed largest step.
.options method=gear reltol=1e-5 trtol=0.15

* CELL UNDER TEST
{{netlist}}

* SUPPLIES
vvpwr vpwr 0 {{vdd}}
vvpb vpb 0 {{vdd}}
vvgnd vgnd 0 0
vvnb vnb 0 0

* SIDE INPUTS
{{sides}}

* RELATED PIN
* A straight ramp from rail to rail, as the library's driver waveform gives it.
{{ramp}}

* EXTERNAL LOAD
* The table's total net capacitance less the written output pin capacitance of this edge,
* because the cell's own output node carries the rest.
cload {{output}} 0 {{load}}

* OUTPUT START
* An enable arc starts with the driver off, so its output is set to the rail opposite to
* the one it is driven to. .ic without uic holds the node only while the operating point is
* solved and releases it at time 0, before the related pin moves, so nothing pulls on the
* output during the measurement.
{{start}}

xdut {{ports}} {{cell}}

* TRANSIENT AND FIGURES
* The figures are in seconds and volts. began and settled hold the output before the edge
* and at the end of the window.
.tran {{step}} {{stop}} 0 {{step}}
{{measures}}
.end
