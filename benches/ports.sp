ifband ports bench
* ---------------------------------------------------------------------
* ports.sp  IIN and IOUT rest voltages, IIN's resistance, IOUT's admittance
* ---------------------------------------------------------------------

.include benches/fixture.sp

* test currents, one switched on at a time
ITIN   0     iin    dc 0 ac 1
ITOUT  0     iout   dc 0 ac 0

.control
save v(iin) v(iout) i(vout)
op
let iin_v  = v(iin)
let iout_v = v(iout)
echo "iin_v = $&iin_v"
echo "iout_v = $&iout_v"

* input resistance
* The Norton branch (1 MOhm and 1 pF) is left in; it is three decades
* above the splitter's own resistance at these frequencies.
ac lin 20 100k 2meg
let input = real(v(iin))/1e3
let iin_kohm_100k = input[0]
let iin_kohm_2meg = input[19]
echo "iin_kohm_100k = $&iin_kohm_100k"
echo "iin_kohm_2meg = $&iin_kohm_2meg"

* output admittance
* The test current splits between the macro and the load splitter, and
* i(vout) is the load's share, so the macro takes the rest. IOUT's
* admittance is mostly capacitive, so it is given as a capacitance and a
* parallel resistance, from its imaginary and real parts at 100 kHz; the
* real part of the impedance would be 1/(w^2 R C^2), no resistance at all.
alter @itin[acmag] = 0
alter @itout[acmag] = 1
ac lin 20 100k 2meg
let macro = 1 - i(vout)
let admittance = macro/v(iout)
let load = real(v(iout)/i(vout))/1e3
let iout_gohm_100k = 1/real(admittance[0])/1e9
let iout_ff_100k = imag(admittance[0])/(2*pi*frequency[0])*1e15
let load_kohm_100k = load[0]
echo "iout_gohm_100k = $&iout_gohm_100k"
echo "iout_ff_100k = $&iout_ff_100k"
echo "load_kohm_100k = $&load_kohm_100k"

* CPU time
* user and system ticks of this ngspice process, 100 a second
let ticks = `cut -d" " -f14 /proc/$$/stat` + `cut -d" " -f15 /proc/$$/stat`
let cpu_s = ticks/100
echo "cpu_s = $&cpu_s"
.endc
.end
