ifband output offset bench
* ---------------------------------------------------------------------
* offset.sp  output offset current at rest, nominal codes
* ---------------------------------------------------------------------

.include benches/fixture.sp

* short log
.option noinit

* design values
* nf_npn13g2 is the kit's npn13G2 emission coefficient, so Vt here is the
* core's own. Volts stand for amperes on ip_design and if1_design.
.param nf_npn13g2 = 1.018
IREF   0           resistor    1u
XRREF  resistor    0 0         ifband_ptat_resistor
BDVBE  dvbe_design 0           V = {nf_npn13g2}*8.617333e-5*(temper + 273.15)*ln(8)
BIP    ip_design   0           V = v(dvbe_design)*1u/v(resistor)
BIF1   if1_design  0           V = {(62 + f0code)/dac_f0_input_units}*v(ip_design)

* rest state at typ
* A mismatch sample can stall for many minutes in gmin stepping from a cold
* start, so the operating point starts from the nominal die's rest state.
* The checks below still judge whatever state it converges to.
.nodeset v(xdut.xptat.pmos_gate)=1.894  v(xdut.xptat.pmos_cascode)=1.588  v(xdut.xptat.nmos_gate)=1.592
.nodeset v(xdut.xptat.drain_left)=2.719 v(xdut.xptat.drain_right)=2.719   v(xdut.xptat.base)=0.645
.nodeset v(xdut.xptat.wide_collector)=0.645 v(xdut.xptat.wide_emitter)=0.055
.nodeset v(xdut.ip)=0.806               v(xdut.vcnh)=2.588
.nodeset v(xdut.xdacf.pgate)=1.978      v(xdut.xdacf.pcas)=1.445          v(xdut.xdacf.sum)=0.811
.nodeset v(xdut.xdacf.ngate)=0.791      v(xdut.xdacf.ncas)=0.973          v(xdut.xdacf.dcas)=1.691
.nodeset v(xdut.iqref)=0.909            v(xdut.iq)=1.265
.nodeset v(xdut.n1l)=0.578              v(xdut.n1r)=0.578                 v(xdut.n2l)=0.575
.nodeset v(xdut.n2r)=0.575              v(xdut.sh1l)=1.221                v(xdut.sh1r)=1.221
.nodeset v(xdut.sh2l)=1.241             v(xdut.sh2r)=1.241                v(xdut.si2l)=1.221
.nodeset v(xdut.si2r)=1.221             v(xdut.si4l)=1.178                v(xdut.si4r)=1.178
.nodeset v(iin)=0.632                   v(xdut.ur)=0.632                  v(xdut.xsplit.a)=0.632
.nodeset v(xdut.xsplit.sc)=1.499        v(xdut.xsplit.sp)=2.238
.nodeset v(iout)=0.628

.control
save i(vout) v(dvbe_design) v(ip_design) v(if1_design)
save v(xdut.xptat.wide_emitter) @n.xdut.xdacf.xmin.nsg13_hv_nmos[ids]
save v(xdut.n1l) v(xdut.n2l) v(xdut.n1r) v(xdut.n2r)
save @n.xdut.xmirror.xmin.nsg13_hv_pmos[ids] @n.xdut.xmirror.xmco.nsg13_hv_pmos[ids]

* A failed operating point falls back to a transient one without notice,
* so every check reads the first point of the transient, and the drift
* over the 2 us shows that this point was a true rest state.
tran 20n 2u

* operating point
let dvbe   = v(xdut.xptat.wide_emitter)
let ip     = @n.xdut.xdacf.xmin.nsg13_hv_nmos[ids]
* y_L is the mirror's input current, and y_R what the mirror's output
* gives IOUT less what leaves through VOUT (the drawn core's own cascodes
* are renumbered by extraction, so they are not probed)
let x1l    = abs(@n.xdut.xmirror.xmin.nsg13_hv_pmos[ids])
let x1r    = abs(@n.xdut.xmirror.xmco.nsg13_hv_pmos[ids]) - i(vout)
let v1l    = v(xdut.n1l)
let v2l    = v(xdut.n2l)
let v1r    = v(xdut.n1r)
let v2r    = v(xdut.n2r)
let design = v(dvbe_design)
let ipd    = v(ip_design)
let if1d   = v(if1_design)

* checked quantities
* The node-2 class-AB sinks have 32 units against the output device's
* 128, so the node-2 state is y_L scaled by the node-2 to node-1 voltage
* step, over 4.
let vt              = design[0]/ln(8)
let dvbe_mv         = dvbe[0]*1e3
let dvbe_design_mv  = design[0]*1e3
let ip_ua           = ip[0]*1e6
let ip_design_ua    = ipd[0]*1e6
let v1l_v           = v1l[0]
let v2l_v           = v2l[0]
let v1r_v           = v1r[0]
let v2r_v           = v2r[0]
let x1l_ua          = x1l[0]*1e6
let x1r_ua          = x1r[0]*1e6
let x2l_ua          = x1l_ua*exp((v2l_v - v1l_v)/vt)/4
let x2r_ua          = x1r_ua*exp((v2r_v - v1r_v)/vt)/4
let x1_design_ua    = 1.12*if1d[0]*1e6
let x2_design_ua    = 1.02*if1d[0]*1e6
let drift_mv        = 1e3*vecmax(abs(v1l - v1l[0]))
let drift_next      = 1e3*vecmax(abs(v2l - v2l[0]))
if drift_next gt drift_mv
  let drift_mv = drift_next
end
let drift_next      = 1e3*vecmax(abs(v1r - v1r[0]))
if drift_next gt drift_mv
  let drift_mv = drift_next
end
let drift_next      = 1e3*vecmax(abs(v2r - v2r[0]))
if drift_next gt drift_mv
  let drift_mv = drift_next
end
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_design_mv = $&dvbe_design_mv"
echo "ip_ua = $&ip_ua"
echo "ip_design_ua = $&ip_design_ua"
echo "v1l_v = $&v1l_v"
echo "v2l_v = $&v2l_v"
echo "v1r_v = $&v1r_v"
echo "v2r_v = $&v2r_v"
echo "x1l_ua = $&x1l_ua"
echo "x1r_ua = $&x1r_ua"
echo "x2l_ua = $&x2l_ua"
echo "x2r_ua = $&x2r_ua"
echo "x1_design_ua = $&x1_design_ua"
echo "x2_design_ua = $&x2_design_ua"
echo "drift_mv = $&drift_mv"

* checks
* The windows only reject a wrong state (PTAT off, a latched or starved
* core). They are far wider than mismatch, so no die is dropped for its
* offset alone.
let ptat_ok    = abs(dvbe_mv/dvbe_design_mv - 1) lt 0.1
let ip_ok      = abs(ip_ua/ip_design_ua - 1) lt 0.15
let nodes_ok   = v1l_v gt 0.4 and v1l_v lt 0.85 and v2l_v gt 0.4 and v2l_v lt 0.85
let nodes_ok   = nodes_ok and v1r_v gt 0.4 and v1r_v lt 0.85 and v2r_v gt 0.4 and v2r_v lt 0.85
let x1_ok      = x1l_ua gt 0.7*x1_design_ua and x1l_ua lt 1.4*x1_design_ua
let x1_ok      = x1_ok and x1r_ua gt 0.7*x1_design_ua and x1r_ua lt 1.4*x1_design_ua
let x2_ok      = x2l_ua gt 0.7*x2_design_ua and x2l_ua lt 1.4*x2_design_ua
let x2_ok      = x2_ok and x2r_ua gt 0.7*x2_design_ua and x2r_ua lt 1.4*x2_design_ua
let settled_ok = drift_mv lt 1
if not ptat_ok
  echo "check failed: PTAT dVBE more than 10 % from its design value"
end
if not ip_ok
  echo "check failed: I_P more than 15 % from its design value"
end
if not nodes_ok
  echo "check failed: a capacitor node outside 0.40 to 0.85 V"
end
if not x1_ok
  echo "check failed: a node-1 state current outside 0.7 to 1.4 of design"
end
if not x2_ok
  echo "check failed: a node-2 state current outside 0.7 to 1.4 of design"
end
if not settled_ok
  echo "check failed: a capacitor node drifted 1 mV or more over the transient"
end

* offset
if ptat_ok and ip_ok and nodes_ok and x1_ok and x2_ok and settled_ok
  meas tran offset_mean avg i(vout) from=0 to=2u
  let offset_na = offset_mean*1e9
  echo "offset_na = $&offset_na"
else
  echo "offset not measured: the operating point failed its checks"
end

* CPU time
* user and system ticks of this ngspice process, 100 a second
let ticks = `cut -d" " -f14 /proc/$$/stat` + `cut -d" " -f15 /proc/$$/stat`
let cpu_s = ticks/100
echo "cpu_s = $&cpu_s"
.endc
.end
