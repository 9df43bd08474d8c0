* a2111oi_1 as extracted, its devices and ports shuffled; from make_cases.py
.subckt sky130_fd_sc_hd__a2111oi_1 Y B1 D1 A2 C1 VPB A1 VNB VPWR VGND
X9 a_568_47# A1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.0845 pd=0.91 as=0.19175 ps=1.24 w=0.65 l=0.15
X5 VGND A2 a_568_47# VNB sky130_fd_pr__nfet_01v8 ad=0.19175 pd=1.89 as=0.0845 ps=0.91 w=0.65 l=0.15
X3 a_420_297# B1 a_316_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=1.58 as=0.185 ps=1.37 w=1 l=0.15
X2 VGND C1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.12513 ps=1.035 w=0.65 l=0.15
X8 a_217_297# D1 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1725 pd=1.345 as=0.755 ps=3.51 w=1 l=0.15
X4 VPWR A1 a_420_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1375 pd=1.275 as=0.29 ps=1.58 w=1 l=0.15
X0 a_316_297# C1 a_217_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.185 pd=1.37 as=0.1725 ps=1.345 w=1 l=0.15
X6 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.19175 pd=1.24 as=0.12025 ps=1.02 w=0.65 l=0.15
X7 a_420_297# A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=2.58 as=0.1375 ps=1.275 w=1 l=0.15
X1 Y D1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.12513 pd=1.035 as=0.481 ps=2.78 w=0.65 l=0.15
C0 VGND Y 0.27787f
C1 a_420_297# C1 0
C2 A1 B1 0.07235f
C3 A1 D1 0
C4 VPB B1 0.03504f
C5 VPB D1 0.03897f
C6 a_316_297# Y 0.00226f
C7 VPWR A2 0.02206f
C8 Y a_217_297# 0.00261f
C9 A1 C1 0
C10 VPB C1 0.0325f
C11 VPWR Y 0.078f
C12 VGND a_316_297# 0.00137f
C13 VGND a_217_297# 0.00156f
C14 A1 a_420_297# 0.04328f
C15 VPB a_420_297# 0.01385f
C16 VGND VPWR 0.07338f
C17 B1 A2 0
C18 A2 D1 0
C19 a_316_297# VPWR 0.00676f
C20 B1 Y 0.04233f
C21 Y D1 0.1622f
C22 a_420_297# a_568_47# 0
C23 VPB A1 0.03663f
C24 VPWR a_217_297# 0.00755f
C25 A2 C1 0
C26 Y C1 0.04156f
C27 VGND B1 0.01767f
C28 VGND D1 0.01915f
C29 a_420_297# A2 0.05452f
C30 B1 a_316_297# 0.00563f
C31 a_420_297# Y 0.00262f
C32 a_217_297# D1 0.01399f
C33 VGND C1 0.01894f
C34 B1 VPWR 0.04438f
C35 VPWR D1 0.06584f
C36 a_316_297# C1 0.01545f
C37 A1 A2 0.08611f
C38 VPB A2 0.03414f
C39 A1 Y 0.00853f
C40 a_217_297# C1 0.0058f
C41 VPB Y 0.01914f
C42 VGND a_420_297# 0.00904f
C43 VPWR C1 0.05042f
C44 a_420_297# a_316_297# 0
C45 a_568_47# A2 0.00754f
C46 Y a_568_47# 0.00111f
C47 a_420_297# a_217_297# 0
C48 VGND A1 0.02467f
C49 VGND VPB 0.00789f
C50 a_420_297# VPWR 0.20305f
C51 B1 C1 0.16712f
C52 D1 C1 0.14605f
C53 VGND a_568_47# 0.00426f
C54 Y A2 0.02663f
C55 A1 VPWR 0.02017f
C56 VPB VPWR 0.08696f
C57 B1 a_420_297# 0.08368f
C58 a_420_297# D1 0
C59 VPWR a_568_47# 0
C60 VGND A2 0.09904f
C61 VGND VNB 0.46737f
C62 VPWR VNB 0.3587f
C63 Y VNB 0.08992f
C64 A2 VNB 0.1166f
C65 A1 VNB 0.07323f
C66 B1 VNB 0.06428f
C67 C1 VNB 0.06366f
C68 D1 VNB 0.08896f
C69 VPB VNB 0.78196f
C70 a_420_297# VNB 0.0308f $ **FLOATING
.ends
