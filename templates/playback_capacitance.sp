* Idle-Nadir capacitance playback: {{cell}}, {{netlist}} netlist, {{process}} at {{corners}}, gmin {{gmin}}
.lib "{{models}}" {{process}}
.include "{{netlist_file}}"
* Tie every node to ground through 1e15 ohm. A node that only off devices reach has no other DC path at -40 C,
* and its level would then depend on gmin and on where Newton started.
.option gmin={{gmin}} itl1=500 method=gear noinit rshunt=1e15

* supplies, set per corner
VVPWR vpwr 0 0
VVPB vpb 0 0
VVGND vgnd 0 0
VVNB vnb 0 0

* pin sources of each bench, a ramp on the measured pin and a level on every other
{{sources}}

{{instances}}

.control
set num_threads=1
{{cases}}
echo "@@done {{case_count}}"
quit 0
.endc
.end
