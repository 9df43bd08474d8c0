* a2111oi_1 A1 at tt, 25 C and 1.80 V, other inputs low: charge into the pin on a PWL ramp,
* integrated on a 1 F capacitor by a current-controlled current source

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option gmin=1e-18 itl1=500 noinit

* ports in the order of the .subckt line: A1 A2 B1 C1 D1 VGND VNB VPB VPWR Y
X1 in_a1 in_a2 in_b1 in_c1 in_d1 gnd_rail gnd_well pwr_well pwr_rail out_y sky130_fd_sc_hd__a2111oi_1

Vrail pwr_rail 0 1.80
Vwell pwr_well 0 1.80
Vgnd gnd_rail 0 0
Vsub gnd_well 0 0
Va2 in_a2 0 0
Vb1 in_b1 0 0
Vc1 in_c1 0 0
Vd1 in_d1 0 0

* 3 ns up from 1 ns, held to 7 ns, 3 ns down, held to 13 ns
Va1 in_a1 0 pwl(0 0 1n 0 4n 1.80 7n 1.80 10n 0 13n 0)

* charge into A1 as the voltage of node charge
Fcharge charge 0 Va1 1
Ccharge charge 0 1
Rcharge charge 0 1e15

.control
set num_threads=1
tran 5p 13n 0 5p
meas tran q_start find v(charge) at=1n
meas tran q_high find v(charge) at=7n
meas tran q_end find v(charge) at=13n
let rise = (q_high - q_start) / 1.80
let fall = (q_high - q_end) / 1.80
echo "second rise $&rise fall $&fall"
.endc
.end
