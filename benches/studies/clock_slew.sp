clock_slew: oxf_inv_x1 switching point and delay against input slew
* cell under test
.include ../../cells/oxf_inv_x1.spice

* supply, slew and temperature, set per run
.param vdd=1.8
.param slew=50p
.param ramp={slew/0.6}
.param t1=1n
.param t2={t1+ramp+2n}
.temp 25

* stimulus, cell and load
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
