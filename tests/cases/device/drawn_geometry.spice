* Junction geometry as the netlist reader takes it: Magic's lines, the kit's plain lines and a folded device
.subckt drawn_geometry A Y VGND VNB VPB VPWR
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.12513 pd=1.035 as=0.481 ps=2.78 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=2
+ ad=0.2268 as=0.1134 pd=2.22 ps=1.11
X5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
.ends
