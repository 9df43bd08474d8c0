* Idle-Nadir capacitance playback: {{cell}}, {{netlist}} netlist, {{corner}}, {{mode}} pins
.lib "{{models}}" {{process}}
.include "{{netlist_file}}"
* Tie every node to ground through 1e15 ohm. A node that only off devices reach has no other DC path at -40 C,
* and its level would then depend on gmin and on where Newton started.
.option gmin={{gmin}} itl1=500 method=gear noinit rshunt=1e15
.temp {{temperature}}

* supplies at the corner
VVPWR vpwr 0 {{voltage}}
VVPB vpb 0 {{voltage}}
VVGND vgnd 0 0
VVNB vnb 0 0

* pin sources, a ramp on the measured pin and a level on the others
{{sources}}
{{instance}}

.control
set num_threads=1
{{cases}}
echo "@@done {{case_count}}"
quit 0
.endc
.end
