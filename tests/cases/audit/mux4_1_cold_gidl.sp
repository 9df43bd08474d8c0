* mux4_1 plain at ff, -40 C and 1.95 V, every input high: VPB's current and the GIDL of every pfet_01v8_hvt
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ff
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp -40
.option gmin=1e-18

* ports in the order of the .subckt line: A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
xdut in_a0 in_a1 in_a2 in_a3 in_s0 in_s1 ground substrate nwell supply out_x sky130_fd_sc_hd__mux4_1

VPWR supply 0 1.95
VPB nwell 0 1.95
VGND ground 0 0
VNB substrate 0 0
va0 in_a0 0 1.95
va1 in_a1 0 1.95
va2 in_a2 0 1.95
va3 in_a3 0 1.95
vs0 in_s0 0 1.95
vs1 in_s1 0 1.95

.control
set num_threads=1
op
echo "@@supply $&i(VPWR) $&i(VPB) $&i(VGND) $&i(VNB)"

* igidl and igisl of the cell's 13 pfet_01v8_hvt, named as in the kit's netlist. Both are normalised by
* type, so a positive value flows from the bulk (VPB) into the drain or the source.
let drain_side = @m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[igidl]
let source_side = @m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[igisl]
echo "@@gidl x0 $&drain_side $&source_side"
let drain_side = @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[igidl]
let source_side = @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[igisl]
echo "@@gidl x1 $&drain_side $&source_side"
let drain_side = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[igidl]
let source_side = @m.xdut.x4.msky130_fd_pr__pfet_01v8_hvt[igisl]
echo "@@gidl x4 $&drain_side $&source_side"
let drain_side = @m.xdut.x7.msky130_fd_pr__pfet_01v8_hvt[igidl]
let source_side = @m.xdut.x7.msky130_fd_pr__pfet_01v8_hvt[igisl]
echo "@@gidl x7 $&drain_side $&source_side"
let drain_side = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[igidl]
let source_side = @m.xdut.x8.msky130_fd_pr__pfet_01v8_hvt[igisl]
echo "@@gidl x8 $&drain_side $&source_side"
let drain_side = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[igidl]
let source_side = @m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[igisl]
echo "@@gidl x9 $&drain_side $&source_side"
let drain_side = @m.xdut.x10.msky130_fd_pr__pfet_01v8_hvt[igidl]
let source_side = @m.xdut.x10.msky130_fd_pr__pfet_01v8_hvt[igisl]
echo "@@gidl x10 $&drain_side $&source_side"
let drain_side = @m.xdut.x15.msky130_fd_pr__pfet_01v8_hvt[igidl]
let source_side = @m.xdut.x15.msky130_fd_pr__pfet_01v8_hvt[igisl]
echo "@@gidl x15 $&drain_side $&source_side"
let drain_side = @m.xdut.x16.msky130_fd_pr__pfet_01v8_hvt[igidl]
let source_side = @m.xdut.x16.msky130_fd_pr__pfet_01v8_hvt[igisl]
echo "@@gidl x16 $&drain_side $&source_side"
let drain_side = @m.xdut.x17.msky130_fd_pr__pfet_01v8_hvt[igidl]
let source_side = @m.xdut.x17.msky130_fd_pr__pfet_01v8_hvt[igisl]
echo "@@gidl x17 $&drain_side $&source_side"
let drain_side = @m.xdut.x18.msky130_fd_pr__pfet_01v8_hvt[igidl]
let source_side = @m.xdut.x18.msky130_fd_pr__pfet_01v8_hvt[igisl]
echo "@@gidl x18 $&drain_side $&source_side"
let drain_side = @m.xdut.x19.msky130_fd_pr__pfet_01v8_hvt[igidl]
let source_side = @m.xdut.x19.msky130_fd_pr__pfet_01v8_hvt[igisl]
echo "@@gidl x19 $&drain_side $&source_side"
let drain_side = @m.xdut.x20.msky130_fd_pr__pfet_01v8_hvt[igidl]
let source_side = @m.xdut.x20.msky130_fd_pr__pfet_01v8_hvt[igisl]
echo "@@gidl x20 $&drain_side $&source_side"
quit 0
.endc
.end
