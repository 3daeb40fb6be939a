* ff_dffr functional testbench, tt, 1.8 V, 25 C
* The test places the schematic of ff_dffr.toml after the title line. Each measure samples Q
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
VD D 0 PWL(0 {vdd} 5n {vdd} 5.08n 0 11n 0 11.08n {vdd})
VRB RESET_B 0 PWL(0 0 1.5n 0 1.58n {vdd}
+ 16.5n {vdd} 16.58n 0 17.5n 0 17.58n {vdd}
+ 25n {vdd} 25.08n 0 26.3n 0 26.38n {vdd}
+ 29.2n {vdd} 29.28n 0 34.5n 0 34.58n {vdd})

Xdut CLK D Q RESET_B VGND VNB VPB VPWR ff_dffr
CQ Q 0 5f
.tran 10p 41n

* Reset from the start, released while CLK is low
.meas tran reset_start_q0 find v(q) at=1n
.meas tran release_low_q0 find v(q) at=2.9n
* Capture on rising CLK, hold on falling CLK with D changed
.meas tran capture_a_q1 find v(q) at=4.5n
.meas tran falling_a_q1 find v(q) at=7.5n
.meas tran capture_b_q0 find v(q) at=10.5n
.meas tran falling_b_q0 find v(q) at=13.5n
.meas tran capture_c_q1 find v(q) at=16n
* Reset asserted and released while CLK is high, then a falling edge with D = 1
.meas tran assert_high_q0 find v(q) at=17.3n
.meas tran release_high_q0 find v(q) at=17.95n
.meas tran falling_c_q0 find v(q) at=20.5n
.meas tran capture_d_q1 find v(q) at=22.5n
* Reset asserted and released while CLK is low
.meas tran assert_low_q0 find v(q) at=26n
.meas tran release_low_b_q0 find v(q) at=26.9n
.meas tran capture_e_q1 find v(q) at=28.5n
* Reset held over a falling and a rising edge with D = 1
.meas tran assert_high_b_q0 find v(q) at=29.9n
.meas tran held_q0 find v(q) at=33.9n
.meas tran release_high_b_q0 find v(q) at=35.5n
.meas tran capture_f_q1 find v(q) at=40n
.end
