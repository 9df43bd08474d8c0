* o32ai_4 as extracted, with l of X13 (nfet, gate B1) doubled to 0.3 um; from make_cases.py
.subckt sky130_fd_sc_hd__o32ai_4 VNB VPB VGND VPWR B2 Y B1 A3 A2 A1
X0 a_1224_297# A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X1 VPWR A1 a_1224_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.1825 ps=1.365 w=1 l=0.15
X2 a_27_297# B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X3 a_27_47# A1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X4 a_27_297# B2 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1425 pd=1.285 as=0.135 ps=1.27 w=1 l=0.15
X5 VPWR B1 a_27_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X6 a_806_297# A3 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X7 VGND A2 a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.20475 ps=1.28 w=0.65 l=0.15
X8 VGND A2 a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X9 a_27_47# A3 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.20475 pd=1.28 as=0.13975 ps=1.08 w=0.65 l=0.15
X10 Y B2 a_27_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X11 a_806_297# A3 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X12 Y A3 a_806_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X13 a_27_47# B1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.3
X14 a_27_297# B2 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X15 a_27_47# B2 Y VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X16 a_27_47# B2 Y VNB sky130_fd_pr__nfet_01v8 ad=0.09262 pd=0.935 as=0.08775 ps=0.92 w=0.65 l=0.15
X17 a_27_47# B1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X18 Y A3 a_806_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X19 a_27_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X20 a_27_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.25675 pd=1.44 as=0.08775 ps=0.92 w=0.65 l=0.15
X21 a_27_47# A1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.11863 ps=1.015 w=0.65 l=0.15
X22 a_27_297# B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X23 Y B1 a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.09262 ps=0.935 w=0.65 l=0.15
X24 a_806_297# A2 a_1224_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X25 Y B2 a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X26 Y B1 a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X27 VPWR B1 a_27_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.1425 ps=1.285 w=1 l=0.15
X28 VGND A3 a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X29 VGND A3 a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.13975 pd=1.08 as=0.08775 ps=0.92 w=0.65 l=0.15
X30 a_1224_297# A2 a_806_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X31 a_1224_297# A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1825 pd=1.365 as=0.135 ps=1.27 w=1 l=0.15
X32 a_806_297# A2 a_1224_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X33 VPWR A1 a_1224_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X34 Y B2 a_27_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X35 a_27_47# A3 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X36 VGND A1 a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.25675 ps=1.44 w=0.65 l=0.15
X37 a_1224_297# A2 a_806_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X38 Y B2 a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X39 VGND A1 a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.11863 pd=1.015 as=0.08775 ps=0.92 w=0.65 l=0.15
C0 A3 a_27_47# 0.20821f
C1 a_27_47# B2 0.06317f
C2 VGND a_806_297# 0.00885f
C3 VGND a_27_297# 0.00913f
C4 a_27_47# B1 0.0395f
C5 A2 a_1224_297# 0.13782f
C6 VPB a_1224_297# 0.01813f
C7 VGND VPWR 0.19299f
C8 a_806_297# a_27_297# 0.04868f
C9 a_806_297# VPWR 0.4691f
C10 A3 Y 0.17303f
C11 Y B2 0.29763f
C12 a_1224_297# a_27_47# 0.03598f
C13 VPB A2 0.12195f
C14 VPWR a_27_297# 0.47518f
C15 Y B1 0.28694f
C16 A2 a_27_47# 0.16544f
C17 VGND A3 0.06899f
C18 VPB a_27_47# 0.00455f
C19 VGND B2 0.03571f
C20 a_1224_297# A1 0.15446f
C21 A3 a_806_297# 0.05277f
C22 a_1224_297# Y 0.01335f
C23 A3 a_27_297# 0
C24 a_27_297# B2 0.07761f
C25 VGND B1 0.03464f
C26 A3 VPWR 0.0357f
C27 VPWR B2 0.03414f
C28 A2 A1 0.02247f
C29 VPB A1 0.14473f
C30 A2 Y 0.00173f
C31 a_27_297# B1 0.04971f
C32 VPB Y 0.02867f
C33 VGND a_1224_297# 0.01038f
C34 VPWR B1 0.06465f
C35 a_1224_297# a_806_297# 0.2218f
C36 a_27_47# A1 0.21233f
C37 Y a_27_47# 0.31786f
C38 VGND A2 0.06528f
C39 VGND VPB 0.01766f
C40 a_1224_297# VPWR 0.41631f
C41 A2 a_806_297# 0.05132f
C42 VPB a_806_297# 0.01947f
C43 VPB a_27_297# 0.02541f
C44 A3 B1 0.05285f
C45 B2 B1 0.04828f
C46 VGND a_27_47# 1.2914f
C47 Y A1 0
C48 A2 VPWR 0.03409f
C49 VPB VPWR 0.23517f
C50 a_806_297# a_27_47# 0.01218f
C51 a_27_47# a_27_297# 0
C52 A3 a_1224_297# 0.00148f
C53 VPWR a_27_47# 0.01738f
C54 VGND A1 0.06916f
C55 VGND Y 0.04352f
C56 A2 A3 0.05071f
C57 VPB A3 0.14671f
C58 VPB B2 0.13455f
C59 a_806_297# Y 0.22121f
C60 VPWR A1 0.11829f
C61 Y a_27_297# 0.39736f
C62 VPWR Y 0.05778f
C63 VPB B1 0.12235f
C64 VGND VNB 1.0603f
C65 VPWR VNB 0.90117f
C66 Y VNB 0.02419f
C67 A1 VNB 0.29947f
C68 A2 VNB 0.23504f
C69 A3 VNB 0.27771f
C70 B1 VNB 0.21978f
C71 B2 VNB 0.28229f
C72 VPB VNB 2.0223f
C73 a_27_47# VNB 0.09481f $ **FLOATING
C74 a_1224_297# VNB 0.00557f $ **FLOATING
C75 a_806_297# VNB 0.00159f $ **FLOATING
C76 a_27_297# VNB 0.03449f $ **FLOATING
.ends
