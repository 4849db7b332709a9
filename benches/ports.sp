ifband ports bench
* ---------------------------------------------------------------------
* ports.sp  IIN and IOUT rest voltages and resistances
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

* output resistance
* The test current splits between the macro and the load splitter, and
* i(vout) is the load's share, so the macro takes the rest. Only 100 kHz
* is read, since at 2 MHz the macro's share is mostly capacitive.
alter @itin[acmag] = 0
alter @itout[acmag] = 1
ac lin 20 100k 2meg
let macro = 1 - i(vout)
let output = real(v(iout)/macro)/1e6
let load = real(v(iout)/i(vout))/1e3
let iout_mohm_100k = output[0]
let load_kohm_100k = load[0]
echo "iout_mohm_100k = $&iout_mohm_100k"
echo "load_kohm_100k = $&load_kohm_100k"

* CPU time
* user and system ticks of this ngspice process, 100 a second
let ticks = `cut -d" " -f14 /proc/$$/stat` + `cut -d" " -f15 /proc/$$/stat`
let cpu_s = ticks/100
echo "cpu_s = $&cpu_s"
.endc
.end
