* oxf_inv_x1, the extracted shape with fewer wiring capacitors
.subckt oxf_inv_x1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1998 pd=2.02 as=0.1998 ps=2.02 w=0.74 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1404 pd=1.58 as=0.1404 ps=1.58 w=0.52 l=0.15
Cw0 A VNB 2.1e-16
Cw1 A Y 5e-17
Cw2 VNB Y 1.4e-16
Cw3 VPWR Y 6.6e-17
.ends oxf_inv_x1
