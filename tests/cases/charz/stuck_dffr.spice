* A stand-in for oxf_dffr_x1 whose Q never leaves VGND
.subckt oxf_dffr_x1 CLK D Q RESET_B VGND VNB VPB VPWR
rq Q VGND 1k
.ends
