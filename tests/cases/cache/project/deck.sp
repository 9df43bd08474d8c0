* Cache test deck, named from the run folder build/runs/worker-1
.lib "../../../models/library.spice" tt
.include ../../../cells/inverter.spice
.option gmin=1e-18

VVPWR vpwr 0 1.6
VVGND vgnd 0 0
VA a 0 0
XINV a vgnd vpwr y inverter

.control
op
print i(VVPWR)
quit 0
.endc
.end
