* inv_1 plain at tt, 56 C and 1.63 V, with A low and then A high, in an op deck of its own
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.option gmin=1e-18
.temp 56

* ports in the order of the .subckt line: A VGND VNB VPB VPWR Y
xinv drive ground substrate nwell supply out_y sky130_fd_sc_hd__inv_1

VPWR supply 0 1.63
VPB nwell 0 1.63
VGND ground 0 0
VNB substrate 0 0
VA drive 0 0

.control
set num_threads=1

* A low
op
echo "@@supply 0 $&i(VPWR) $&i(VPB) $&i(VGND) $&i(VNB) $&i(VA)"

* A high
alter VA dc = 1.63
op
echo "@@supply 1 $&i(VPWR) $&i(VPB) $&i(VGND) $&i(VNB) $&i(VA)"
quit 0
.endc
.end
