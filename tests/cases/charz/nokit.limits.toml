# A corner whose process the kit does not have
kind = "cells"

[[corner]]
name = "nokit_025C_1v80"
process = "nokit"
vdd = 1.8
temp = 25
