ifband start-up bench
* ---------------------------------------------------------------------
* startup.sp  PTAT start-up under slow and fast supply ramps
* ---------------------------------------------------------------------

* supply ramp
.param tramp   = 10u
.param r_sense = 50.9k
VRAMP  supply   0        PWL(0 0 {tramp} {vdd})
RSUP   supply   vdd      1

* reference and its load
XPTAT  vdd 0 ip_out vcnh vcnl vst ifband_ptat
VIP    ip_out   ip       0
XDAC   vdd 0 ip f0c5 f0c4 f0c3 f0c2 f0c1 f0c0 vcnh
+      source source source source sink sink sink sink
+      source source sink sink source source isv
+      source source source source
+      ifband_dac_f0

* foot of VCNH's stack
* In the macro VCNH stands on the servo's followers of the four state
* nodes (VST). The state nodes are still at 0 V while the reference
* starts, which puts VCNH lowest, so the servo's state inputs are on VSS.
XSERVO vdd 0 vcnl vst isv 0 0 0 0 ifband_servo

* nominal code 26
RC5    f0c5     0        1k
RC4    f0c4     vdd      1k
RC3    f0c3     vdd      1k
RC2    f0c2     0        1k
RC1    f0c1     vdd      1k
RC0    f0c0     0        1k

* output compliance
VSRC   source   0        1.2
VSNK   sink     0        0.6

* designed I_P
* The target is Vt*ln(8)/R with R read from a copy of the composite resistor,
* so it follows temperature and the resistor corner but never the cell's state.
* Vt carries the emission coefficient nf of the kit's npn13G2 model.
.param nf_npn13g2 = 1.018
IREF   0        resistor 1u
XRREF  resistor 0 0      ifband_ptat_resistor
BDES   design   0        V = nf_npn13g2*8.617333e-5*(temper+273.15)*ln(8)*1u/v(resistor)
BERR   deviation 0       V = abs(i(VIP)/v(design) - 1)

* start-up branch share
* XRS of the cell is rppd w=0.5u l=100u, so r_sense is its typical value.
BSTART share    0        V = abs(v(xptat.startup) - v(xptat.nmos_gate))/r_sense/v(design)

.control
save v(supply) i(VIP) v(design) v(deviation) v(share)

* fast ramp
* A start later than the window counts as none, since the limit is 20 us.
* Both runs start from every node at zero (uic), which is the state at
* power-up; an operating point at 0 V has no unique solution to find.
tran 20n 30u 0 100n uic
let settle_10us = -1
let error_10us  = 1
let share_10us  = 1
meas tran settle_10us when v(deviation)=0.02 fall=last
meas tran error_10us  find v(deviation) at=30u
meas tran share_10us  find v(share) at=30u
let fast_ok = settle_10us gt 0 and error_10us lt 0.02 and share_10us lt 0.01
* time counted from the end of the ramp; settled before it reads 0
let fast_us = (settle_10us - 10u)*1e6
if fast_us lt 0
  let fast_us = 0
end
set fast_ok = $&fast_ok
set fast_us = $&fast_us

* waveform of the fast ramp, for the datasheet
wrdata startup_10us.txt v(supply) i(vip) v(design)

* slow ramp
* The step is held at 1 us because longer steps stall the npn thermal nodes.
alterparam tramp = 1m
reset
tran 1u 1.05m 0 1u uic
let settle_1ms  = -1
let error_1ms   = 1
let share_1ms   = 1
meas tran settle_1ms  when v(deviation)=0.02 fall=last
meas tran error_1ms   find v(deviation) at=1.05m
meas tran share_1ms   find v(share) at=1.05m
let slow_ok = settle_1ms gt 0 and error_1ms lt 0.02 and share_1ms lt 0.01
let slow_us = (settle_1ms - 1m)*1e6
if slow_us lt 0
  let slow_us = 0
end

* result
* Plots change at reset, so the fast ramp's result is carried in variables.
let fast_ok = $fast_ok
let fast_us = $fast_us
if fast_ok and slow_ok
  let start_us = fast_us
  if slow_us gt fast_us
    let start_us = slow_us
  end
  echo "start_us = $&start_us"
end

* CPU time
* user and system ticks of this ngspice process, 100 a second
let ticks = `cut -d" " -f14 /proc/$$/stat` + `cut -d" " -f15 /proc/$$/stat`
let cpu_s = ticks/100
echo "cpu_s = $&cpu_s"
.endc
.end
