* Gate currents of both hd flavours at tt, 25 C, 1.80 V: each device on and off, every terminal on its own source
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option gmin=1e-18

* nfet_01v8 off, then on
VND1 nd1 0 1.8
VNG1 ng1 0 0
VNS1 ns1 0 0
VNB1 nb1 0 0
XN1 nd1 ng1 ns1 nb1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
VND2 nd2 0 1.8
VNG2 ng2 0 1.8
VNS2 ns2 0 0
VNB2 nb2 0 0
XN2 nd2 ng2 ns2 nb2 sky130_fd_pr__nfet_01v8 w=1 l=0.15

* pfet_01v8_hvt off, then on
VPD1 pd1 0 0
VPG1 pg1 0 1.8
VPS1 ps1 0 1.8
VPB1 pb1 0 1.8
XP1 pd1 pg1 ps1 pb1 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
VPD2 pd2 0 0
VPG2 pg2 0 0
VPS2 ps2 0 1.8
VPB2 pb2 0 1.8
XP2 pd2 pg2 ps2 pb2 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

.control
set num_threads=1
set temp = 25
op
echo "@@gate n_off $&@m.xn1.msky130_fd_pr__nfet_01v8[igs] $&@m.xn1.msky130_fd_pr__nfet_01v8[igd] $&@m.xn1.msky130_fd_pr__nfet_01v8[igb] $&@m.xn1.msky130_fd_pr__nfet_01v8[igcs] $&@m.xn1.msky130_fd_pr__nfet_01v8[igcd] $&i(VNG1)"
echo "@@gate n_on $&@m.xn2.msky130_fd_pr__nfet_01v8[igs] $&@m.xn2.msky130_fd_pr__nfet_01v8[igd] $&@m.xn2.msky130_fd_pr__nfet_01v8[igb] $&@m.xn2.msky130_fd_pr__nfet_01v8[igcs] $&@m.xn2.msky130_fd_pr__nfet_01v8[igcd] $&i(VNG2)"
echo "@@gate p_off $&@m.xp1.msky130_fd_pr__pfet_01v8_hvt[igs] $&@m.xp1.msky130_fd_pr__pfet_01v8_hvt[igd] $&@m.xp1.msky130_fd_pr__pfet_01v8_hvt[igb] $&@m.xp1.msky130_fd_pr__pfet_01v8_hvt[igcs] $&@m.xp1.msky130_fd_pr__pfet_01v8_hvt[igcd] $&i(VPG1)"
echo "@@gate p_on $&@m.xp2.msky130_fd_pr__pfet_01v8_hvt[igs] $&@m.xp2.msky130_fd_pr__pfet_01v8_hvt[igd] $&@m.xp2.msky130_fd_pr__pfet_01v8_hvt[igb] $&@m.xp2.msky130_fd_pr__pfet_01v8_hvt[igcs] $&@m.xp2.msky130_fd_pr__pfet_01v8_hvt[igcd] $&i(VPG2)"
quit 0
.endc
.end
