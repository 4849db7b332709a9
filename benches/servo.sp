ifband servo stability bench
* ---------------------------------------------------------------------
* servo.sp  offset servo loop gain, passband effect and step
* ---------------------------------------------------------------------

.include benches/fixture.sp

* short log
.option noinit

* loop probe
* The pair compares the filtered integrator (gate) with the sink reference
* nb, so a test voltage forced on nb through a large capacitor enters in
* series with the loop, and the loop gain is v(gate)/(v(nb) - v(gate)).
* The DC path is not touched. On nb the probe also moves both return
* sinks alike, which is common mode and stays out of the loop.
VPROBE probe       0            dc 0 ac 1
CPROBE probe       xdut.xservo.nb 1

* loop hold
* 1 F on the gate freezes the loop for AC when switched in.
CHOLD  xdut.xservo.gate 0       1e-18

* signal input, for the passband runs
ISIG   0           iin          dc 0 ac 0

* error step
* 150 nA into N2L and out of N2R, 300 nA differential, at 5 us.
IERRL  0           xdut.n2l     PWL(0 0 5u 0 5.1u 150n)
IERRR  xdut.n2r    0            PWL(0 0 5u 0 5.1u 150n)

.control
save v(xdut.xservo.gate) v(xdut.xservo.nb) i(vout)

* ---------------------------------------------------------------------
* Loop gain
* ---------------------------------------------------------------------
ac dec 100 100 10meg
let loop = v(xdut.xservo.gate)/(v(xdut.xservo.nb) - v(xdut.xservo.gate))
let loop_mag = mag(loop)
let loop_deg = cph(loop)*180/pi
meas ac servo_fu_hz when loop_mag=1 fall=1
meas ac phase_fu find loop_deg at=servo_fu_hz
let servo_pm_deg = 180 + phase_fu
echo "servo_pm_deg = $&servo_pm_deg"

* ---------------------------------------------------------------------
* Passband effect
* ---------------------------------------------------------------------
* IIN to IOUT with the loop running and with its gate held, from 0.9 to
* 2.2 MHz; the figures are the largest change of the gain in the
* passband (1.9 to 2.1 MHz) and the change at the 1 MHz tone.
alter @vprobe[acmag] = 0
alter @isig[acmag] = 1
ac lin 131 0.9meg 2.2meg
let gain_on = mag(i(vout))
alter chold 1
ac lin 131 0.9meg 2.2meg
let change = abs(ac2.gain_on/mag(i(vout)) - 1)*100
meas ac servo_band_pct max change from=1.9meg to=2.1meg
meas ac servo_1mhz_pct find change at=1meg
alter chold 1e-18

* ---------------------------------------------------------------------
* Error step
* ---------------------------------------------------------------------
tran 50n 205u
meas tran before avg i(vout) from=1u   to=5u
meas tran after  avg i(vout) from=185u to=205u
let servo_step_error_na = (after - before)*1e9
echo "servo_step_error_na = $&servo_step_error_na"

* 1 % settling
* The band is 1 % of the 300 nA step, about the open-loop output change.
let deviation = abs(i(vout) - after)
meas tran settled when deviation=3n fall=last
let servo_settle_us = (settled - 5u)*1e6
echo "servo_settle_us = $&servo_settle_us"

* ---------------------------------------------------------------------
* CPU time
* ---------------------------------------------------------------------
* user and system ticks of this ngspice process, 100 a second
let ticks = `cut -d" " -f14 /proc/$$/stat` + `cut -d" " -f15 /proc/$$/stat`
let cpu_s = ticks/100
echo "cpu_s = $&cpu_s"
.endc
.end
