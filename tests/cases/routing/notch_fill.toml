# Two li1 branches of one net on oxf_inv_x1's grid, on lanes 0.24 um apart between two rows:
# apart they leave a 0.07 um notch; the nodes of the lane between fill it.
cell = "cells/oxf_inv_x1.toml"
net = "Y"
rows = [1.21, 1.55]
lanes = [0.48, 0.72]
fill = 0.60
