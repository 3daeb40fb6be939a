* Three nets and ground, hand-written for tests/test_wirecap.py
.subckt three A B Y VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C1 A B 2f
C2 Y A 3e-15
C3 B Y 1.5f
C4 B A 500e-18
C5 Y 0 1f
C6 B VGND 0.25f
.ends three
