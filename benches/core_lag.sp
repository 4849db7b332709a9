core lag bench: the core alone, its shifted bases' lag at f0
* ---------------------------------------------------------------
* core_lag.sp  lag of the loop's shifted bases, ifband_core alone
* ---------------------------------------------------------------
* The row of the drawn core (signoff/ifband_core.toml) simulates the core
* alone, so the class-AB splitter of the core bench gives way to its rest
* state: a diode of 16 npn13G2 units at Iq on each input node, as the
* splitter's own u_L and u_R diodes, driven in antiphase. The lag of a
* shifted base is its phase against the state it shifts at the loop's
* own f0, so it does not depend on how the input is fed.

.option klu reltol=1e-6

.include benches/core_bias.sp

* input nodes at rest: u_L = u_R = Iq into 16-unit diodes, signal in antiphase
IUL   vdd   ul    dc {iq} ac 0.5
IUR   vdd   ur    dc {iq} ac 0.5 180
XDL   ul    ul    0     0     npn13G2 Nx=1 selft=0 m=16
XDR   ur    ur    0     0     npn13G2 Nx=1 selft=0 m=16

.control
set num_threads=1
save v(n1l) v(n2l) v(n1r) v(n2r) v(ul) v(ur) v(sh1l) v(sh1r) v(sh2l) v(sh2r) i(vyl) i(vyr)

op
print v(n1l) v(n2l) v(n1r) v(n2r) v(ul) v(ur) v(sh1l) v(sh2l)

* response and f0
ac dec 200 200k 20meg
let h = mag(i(vyl) - i(vyr))
meas ac peak max h
let h3 = peak/sqrt(2)
meas ac flo when h=h3 rise=1
meas ac fhi when h=h3 fall=1
let f0c = sqrt(flo*fhi)
let qc = f0c/(fhi - flo)
echo "core_f0_hz = $&f0c"
echo "core_q = $&qc"

* shifted bases of the loop against the states they shift, at f0
let lag_sh1l = ph(v(sh1l)/v(n2l))
let lag_sh2l = ph(v(sh2l)/v(n1r))
let lag_sh1r = ph(v(sh1r)/v(n2r))
let lag_sh2r = ph(v(sh2r)/v(n1l))
meas ac phi_sh1l_rad find lag_sh1l at=$&f0c
meas ac phi_sh2l_rad find lag_sh2l at=$&f0c
meas ac phi_sh1r_rad find lag_sh1r at=$&f0c
meas ac phi_sh2r_rad find lag_sh2r at=$&f0c
let sum_phi_l = abs(phi_sh1l_rad) + abs(phi_sh2l_rad)
let sum_phi_r = abs(phi_sh1r_rad) + abs(phi_sh2r_rad)
let sum_phi_rad = sum_phi_l
if sum_phi_r gt sum_phi_l
  let sum_phi_rad = sum_phi_r
end
echo "sum_phi_rad = $&sum_phi_rad"

* CPU time
* user and system ticks of this ngspice process, 100 a second
let ticks = `cut -d" " -f14 /proc/$$/stat` + `cut -d" " -f15 /proc/$$/stat`
let cpu_s = ticks/100
echo "cpu_s = $&cpu_s"
.endc
.end
