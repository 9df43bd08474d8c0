* Idle-Nadir playback: {{cell}}, {{netlist}} netlist, {{corner}}, {{mode}} output
.lib "{{models}}" {{process}}
.include "{{netlist_file}}"
.option gmin={{gmin}} itl1=500
.temp {{temperature}}

* supplies at the corner
VVPWR vpwr 0 {{voltage}}
VVPB vpb 0 {{voltage}}
VVGND vgnd 0 0
VVNB vnb 0 0

* inputs, set per case
{{input_sources}}
{{hold_source}}
{{instance}}

.control
set num_threads=1
{{cases}}
echo "@@done {{case_count}}"
quit 0
.endc
.end
