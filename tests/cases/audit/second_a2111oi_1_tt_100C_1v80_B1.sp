* a2111oi_1 at the shipped corner tt_100C_1v80 with only B1 high, in a plain op deck of its own
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 100
.option gmin=1e-18 itl1=500

* ports in the order of the .subckt line: A1 A2 B1 C1 D1 VGND VNB VPB VPWR Y
X1 in_a1 in_a2 in_b1 in_c1 in_d1 gnd_rail gnd_well pwr_well pwr_rail out_y sky130_fd_sc_hd__a2111oi_1

Vrail pwr_rail 0 1.80
Vwell pwr_well 0 1.80
Vgnd gnd_rail 0 0
Vsub gnd_well 0 0
Va1 in_a1 0 0
Va2 in_a2 0 0
Vb1 in_b1 0 1.80
Vc1 in_c1 0 0
Vd1 in_d1 0 0

.control
set num_threads=1
op
print i(Vrail) i(Vwell) i(Vgnd) i(Vsub)
.endc
.end
