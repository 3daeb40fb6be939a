* ff_dffsr functional testbench, tt, 1.8 V, 25 C
* The test places the schematic of ff_dffsr.toml after the title line. Each measure samples Q
* after one event, and its name ends in the expected value (_q0 or _q1).
.param vdd=1.8
.temp 25

* Supplies
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0

* CLK rises at 3 ns and every 6 ns after, 80 ps ramps (about 50 ps 20-80 %)
VCLK CLK 0 PULSE(0 {vdd} 3n 80p 80p 2.92n 6n)
VD D 0 PWL(0 {vdd} 5n {vdd} 5.08n 0 11n 0 11.08n {vdd}
+ 28.8n {vdd} 28.88n 0 46.2n 0 46.28n {vdd})
VRB RESET_B 0 PWL(0 0 1.5n 0 1.58n {vdd}
+ 16.5n {vdd} 16.58n 0 17.5n 0 17.58n {vdd}
+ 25n {vdd} 25.08n 0 26.3n 0 26.38n {vdd}
+ 52.4n {vdd} 52.48n 0 53.2n 0 53.28n {vdd}
+ 61n {vdd} 61.08n 0 62n 0 62.08n {vdd}
+ 65.4n {vdd} 65.48n 0 70n 0 70.08n {vdd})
VSB SET_B 0 PWL(0 {vdd} 34.5n {vdd} 34.58n 0 35.5n 0 35.58n {vdd}
+ 43n {vdd} 43.08n 0 44.2n 0 44.28n {vdd}
+ 52.2n {vdd} 52.28n 0 53.2n 0 53.28n {vdd}
+ 61.2n {vdd} 61.28n 0 62n 0 62.08n {vdd}
+ 64.5n {vdd} 64.58n 0 70n 0 70.08n {vdd})

Xdut CLK D Q RESET_B SET_B VGND VNB VPB VPWR ff_dffsr
CQ Q 0 5f
.tran 10p 77n

* Reset from the start, released while CLK is low
.meas tran reset_start_q0 find v(q) at=1n
.meas tran release_low_q0 find v(q) at=2.9n
* Capture on rising CLK, hold on falling CLK with D changed
.meas tran capture_a_q1 find v(q) at=4.5n
.meas tran falling_a_q1 find v(q) at=7.5n
.meas tran capture_b_q0 find v(q) at=10.5n
.meas tran falling_b_q0 find v(q) at=13.5n
.meas tran capture_c_q1 find v(q) at=16n
* Reset asserted and released in each clock phase
.meas tran reset_high_q0 find v(q) at=17.3n
.meas tran reset_release_high_q0 find v(q) at=17.95n
.meas tran falling_c_q0 find v(q) at=20.5n
.meas tran capture_d_q1 find v(q) at=22.5n
.meas tran reset_low_q0 find v(q) at=26n
.meas tran reset_release_low_q0 find v(q) at=26.9n
.meas tran capture_e_q1 find v(q) at=28.5n
* Set asserted and released in each clock phase
.meas tran capture_f_q0 find v(q) at=34n
.meas tran set_high_q1 find v(q) at=35.3n
.meas tran set_release_high_q1 find v(q) at=35.95n
.meas tran falling_d_q1 find v(q) at=38.5n
.meas tran capture_g_q0 find v(q) at=40n
.meas tran set_low_q1 find v(q) at=44n
.meas tran set_release_low_q1 find v(q) at=44.9n
.meas tran capture_h_q0 find v(q) at=46n
* Both low, then a joint release, while CLK is high
.meas tran capture_i_q1 find v(q) at=52n
.meas tran set_over_one_q1 find v(q) at=52.35n
.meas tran both_high_q0 find v(q) at=53n
.meas tran joint_high_q0 find v(q) at=53.95n
.meas tran falling_e_q0 find v(q) at=56.5n
.meas tran capture_j_q1 find v(q) at=58n
* Both low, then a joint release, while CLK is low
.meas tran both_low_q0 find v(q) at=61.8n
.meas tran joint_low_q0 find v(q) at=62.9n
.meas tran capture_k_q1 find v(q) at=64n
* Both low over a falling and a rising edge with D = 1, joint release while CLK is high
.meas tran set_over_one_b_q1 find v(q) at=65.2n
.meas tran both_b_q0 find v(q) at=65.9n
.meas tran both_held_q0 find v(q) at=69.8n
.meas tran joint_high_b_q0 find v(q) at=71.5n
.meas tran capture_l_q1 find v(q) at=76n
.end
