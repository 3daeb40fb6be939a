* oxf_inv_x1 without its VNB port
.subckt oxf_inv_x1 A VGND VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1998 pd=2.02 as=0.1998 ps=2.02 w=0.74 l=0.15
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1404 pd=1.58 as=0.1404 ps=1.58 w=0.52 l=0.15
.ends oxf_inv_x1
