* Second deck: nfet_01v8 at tt, 25 C, off with 1.80 V across it, written out in full
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option gmin=1e-18
.temp 25

vsupply d 0 1.8
vsource s 0 0
vbody b 0 0
xoff d 0 s b sky130_fd_pr__nfet_01v8 w=1 l=0.15

.control
set num_threads=1
op
print i(vsupply) i(vsource) i(vbody)
quit 0
.endc
.end
