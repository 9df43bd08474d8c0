* A cell whose operating point has no solution while A is high
.subckt failing_cell A VGND VNB VPB VPWR Y
* x = 1 while y is low, and y follows x, so with A high no level of y is consistent
B1 x VGND V = v(A,VGND) / max(v(VPWR,VGND), 0.1) * ((v(Y,VGND) > 0.5) ? 0 : 1)
R1 x Y 1k
R2 Y VGND 1e9
.ends
