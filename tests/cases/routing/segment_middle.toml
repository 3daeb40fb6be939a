# A fixed met1 shape beside the middle of one met1 wire of oxf_inv_x1's grid and clear of both
# its end nodes: the wire runs on track 4 from the lane at 0.24 um to the one at 0.48 um.
cell = "cells/oxf_inv_x1.toml"
track = 4
lanes = [0.24, 0.48]
net = "Z"
# x1 y1 x2 y2, um: 0.02 um wide at the wire's middle, 0.135 um above its met1 (m1.2 is 0.14)
# and 0.1408 um from each end node's met1
rect = [0.35, 1.87, 0.37, 1.97]
