* The nets of three.spice with the two nodes of every C line swapped
.subckt three A B Y VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C1 B A 2f
C2 A Y 3e-15
C3 Y B 1.5f
C4 A B 500e-18
C5 0 Y 1f
C6 VGND B 0.25f
.ends three
