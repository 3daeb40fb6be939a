* oxf_dffsr_x1 joint release of RESET_B and SET_B in each clock phase

* Both instances are set first (SET_B low at 0.5 ns), RESET_B joins it at 2.5 ns, and both rise
* together at 5 ns with 50 ps ramps (20-80 %). CLK stays low for xlow and high for xhigh, and D
* is 1 throughout, so a loop that lost the reset value would show Q high.
.param ramp = 83.3p

vdd vpwr 0 {vdd}
vd d 0 {vdd}
vclk_low clk_low 0 0
vclk_high clk_high 0 {vdd}
vset set_b 0 pwl(0 {vdd} 0.5n {vdd} {0.5n + ramp} 0 5n 0 {5n + ramp} {vdd})
vreset reset_b 0 pwl(0 {vdd} 2.5n {vdd} {2.5n + ramp} 0 5n 0 {5n + ramp} {vdd})

xlow clk_low d q_low reset_b set_b 0 0 vpwr vpwr oxf_dffsr_x1
xhigh clk_high d q_high reset_b set_b 0 0 vpwr vpwr oxf_dffsr_x1
clow q_low 0 5f
chigh q_high 0 5f

.tran 5p 8n

* Q while set, while both are low, and after the joint release, each in percent of VDD
.meas tran set_clk_low_pct find par('100 * v(q_low) / vdd') at=2.4n
.meas tran set_clk_high_pct find par('100 * v(q_high) / vdd') at=2.4n
.meas tran both_low_clk_low_pct find par('100 * v(q_low) / vdd') at=4.9n
.meas tran both_low_clk_high_pct find par('100 * v(q_high) / vdd') at=4.9n
.meas tran release_clk_low_pct find par('100 * v(q_low) / vdd') at=8n
.meas tran release_clk_high_pct find par('100 * v(q_high) / vdd') at=8n
.meas tran release_clk_low_peak_pct max par('100 * v(q_low) / vdd') from=5n to=8n
.meas tran release_clk_high_peak_pct max par('100 * v(q_high) / vdd') from=5n to=8n

.end
