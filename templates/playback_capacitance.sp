* Idle-Nadir capacitance playback: {{cell}}, {{netlist}} netlist, {{corner}}, {{mode}} pins
.lib "{{models}}" {{process}}
.include "{{netlist_file}}"
.option gmin={{gmin}} itl1=500 method=gear noinit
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
