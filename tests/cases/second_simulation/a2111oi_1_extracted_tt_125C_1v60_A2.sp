* a2111oi_1 from our extraction at tt, 125 C and 1.60 V with only A2 high, in a plain op deck of its own
* The test extracts the cell into its own folder as sky130_fd_sc_hd__a2111oi_1.spice beside this deck.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "sky130_fd_sc_hd__a2111oi_1.spice"
.temp 125
.option gmin=1e-18 itl1=500

* ports in the order that Magic writes them: VNB VPWR VGND VPB D1 C1 B1 A1 Y A2
X1 gnd_well pwr_rail gnd_rail pwr_well in_d1 in_c1 in_b1 in_a1 out_y in_a2 sky130_fd_sc_hd__a2111oi_1

Vrail pwr_rail 0 1.60
Vwell pwr_well 0 1.60
Vgnd gnd_rail 0 0
Vsub gnd_well 0 0
Va1 in_a1 0 0
Va2 in_a2 0 1.60
Vb1 in_b1 0 0
Vc1 in_c1 0 0
Vd1 in_d1 0 0

.control
set num_threads=1
op
print i(Vrail) i(Vwell) i(Vgnd) i(Vsub)
.endc
.end
