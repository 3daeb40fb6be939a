clock_slew: oxf_inv_x1 switching point and delay against input slew (issue 4, case 1)
* In: the cell's schematic, one 20-80 % input slew, one supply and one temperature.
* Out (.meas): the input voltage at which Y crosses VDD/2 on each A edge (vm_arise,
* vm_afall), the DC switching point (vm_dc), and the A 50 % -> Y 50 % delay on each A edge
* (tphl: A rises, Y falls; tplh: A falls, Y rises).
* The models come from the runner (oxflo.sim.ngspice.run_deck adds the .lib of the corner);
* run_clock_slew.py sets vdd, slew and .temp per run and makes the .include path absolute.
.include ../../cells/oxf_inv_x1.spice

.param vdd=1.8
.param slew=50p
.param ramp={slew/0.6}
.param t1=1n
.param t2={t1+ramp+2n}
.temp 25

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VA a 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Xdut a vgnd vgnd vpwr vpwr y oxf_inv_x1
CL y 0 5f

* DC switching point: a second oxf_inv_x1 with Y tied to A settles at Vin = Vout. (A .dc sweep
* in the same batch run leaves its .meas unprinted, so it is read from the transient's start.)
Xvm vm vgnd vgnd vpwr vpwr vm oxf_inv_x1

.tran 1p 8n
.meas tran vm_dc find v(vm) at={t1/2}
* A rising edge (Y falls), then A falling edge (Y rises)
.meas tran vm_arise find v(a) when v(y)={vdd/2} fall=1
.meas tran vm_afall find v(a) when v(y)={vdd/2} rise=1
.meas tran tphl trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran tplh trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.end
