Written from one run of `python benches/studies/run_clock_slew.py` at commit e0fea63, 2026-12-19 21:14 UTC (ngspice-45, the kit's combined models).

# Clock slew study: oxf_inv_x1 as the local clock inverter

This study is for design-review case C1 ("Setup and hold given at one slew let timing analysis pass
paths that fail"; "Oxflo architecture", Sect. 5.9). The bench is `benches/studies/clock_slew.sp`,
run on the oxf_inv_x1 schematic (nfet 0.52, pfet 0.74, L 0.15 um) with 5 fF on Y. A rises, then
falls, as a linear ramp. The two 20-80 % slews are 50 ps and 1 ns, so the full ramps are 83 ps
and 1667 ps. Runs: `build/study/clock_slew/<corner>_<slew>`. Corners: tt_025C_1v80 (tt models,
1.8 V, 25 C) and ss_100C_1v60 (ss models, 1.6 V, 100 C). VM DC is the DC switching point
(Vin = Vout of a second oxf_inv_x1 with Y tied to A). The dynamic switching point is Vin when Y
crosses VDD/2. Offsets are taken from VDD/2, and delays run from A 50 % to Y 50 %.

| corner | slew | VM DC offset (mV) | Vin at Y = VDD/2 offset, A rise / A fall (mV) | tphl (ps) | tplh (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 50 ps | -38.8 | (Y crosses after the ramp) | 45.2 | 63.9 |
| tt_025C_1v80 | 1 ns | -38.8 | +147.3 / -257.3 | 136.4 | 238.2 |
| ss_100C_1v60 | 50 ps | +14.1 | (Y crosses after the ramp) | 62.4 | 79.5 |
| ss_100C_1v60 | 1 ns | +14.1 | +253.1 / -265.5 | 263.7 | 276.6 |

In the table below, "shift" is the delay at 1 ns minus the delay at 50 ps. The hand estimate is
VM DC offset / VDD x (1667 - 83) ps. It gives +offset on tphl and -offset on tplh. Taken over
the full 1667 ps ramp, the case's form, it is 5 % larger: -35.9 ps at tt and +14.7 ps at ss.
Half the difference of the two edges' shifts is the threshold part, if the rest is the same on
both edges.

| corner | edge | shift (ps) | hand estimate (ps) | shift / hand | within 2x |
|---|---|---|---|---|---|
| tt_025C_1v80 | tphl | +91.2 | -34.1 | -2.68 | no |
| tt_025C_1v80 | tplh | +174.3 | +34.1 | +5.11 | no |
| tt_025C_1v80 | (tphl-tplh)/2 | -41.5 | -34.1 | +1.22 | yes |
| tt_025C_1v80 | (tphl+tplh)/2 | +132.8 | 0 | - | - |
| ss_100C_1v60 | tphl | +201.3 | +14.0 | +14.40 | no |
| ss_100C_1v60 | tplh | +197.0 | -14.0 | -14.10 | no |
| ss_100C_1v60 | (tphl-tplh)/2 | +2.1 | +14.0 | +0.15 | no |
| ss_100C_1v60 | (tphl+tplh)/2 | +199.2 | 0 | - | - |

**What this shows for case C1.** Between a 50 ps and a 1 ns input slew, the clock
inverter's Y 50 % point moves against A's 50 % point by +91 ps (Y falling) and +174 ps
(Y rising) at tt, and by +201 / +197 ps at ss. This is as large as the 93 ps of the case or
larger. A setup or hold taken at one middle slew does not carry this shift, so the case's
conclusion holds for this inverter. The cause is not mainly the threshold offset, though. This
inverter switches 39 mV below VDD/2 at tt and 14 mV above it at ss, not 0.1 V off. The hand
estimate offset/VDD x ramp (-34 / +14 ps) agrees within a factor of 2 with the threshold part
only at tt. No single edge agrees within a factor of 2, and on one edge per corner the sign is
wrong. Most of the shift is common to both edges (+133 ps at tt, +199 ps at ss): Y lags a slow
input.

**What was not simulated.** There is no flip-flop and no characteriser, so the closing of the
master latch is not simulated. The transmission gates see both CLK and the inverter's output, so
the closing moment is not the inverter's 50 % point alone. The load is 5 fF, not the flip-flop's
clock net. The runs cover the schematic only, without layout parasitics, at two slews and two
corners.
