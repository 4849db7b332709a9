output bench: splitter, core and output mirror with bench bias currents
* ---------------------------------------------------------------
* output.sp  output path distortion, gain and cascode margins
* ---------------------------------------------------------------

.param if1=4.0u if2=0.8u if3=0.364u if4=0.0727u iq=0.5u
.param ipeak=20u

* supplies and cascode gates
* The cascode gates come from ifband_ptat, because the output cascodes'
* margin rests on the VCNL generator. Its I_P goes into a fixed voltage.
* The servo, whose followers of the state nodes are the foot of VCNH's
* stack in the macro, is not in this bench: VCNH stands on the PTAT's
* own two diodes, a VBE above its level in the macro.
VDD    vdd    0      {vdd}
XPTAT  vdd 0 ip vcnh vcnl vst ifband_ptat
VIP    ip     0      0.8

* signal
* The 1 MOhm of the Norton source is DC-blocked, so no DC is drawn from IIN.
IIN    0      ul     dc 0 sin(0 {ipeak} 2e6)
RNORT  ul     nblock 1meg
CBLOCK nblock 0      1u
CNORT  ul     0      1p

* splitter, core and output mirror
XS     vdd 0 vcnh ul ur iq ifband_splitter
XC     vdd 0 vcnh vcnl ul ur yl yr sh1l sh1r sh2l sh2r si2l si2r si4l si4r n1l n1r n2l n2r vb1l vb1r vb2l vb2r ifband_core
XM     vdd 0 vcnl ylm iout ifband_mirror

* y_L and y_R sensed at the core's ports
VYL    yl     ylm    0
VYR    yr     iout   0

* estimated wire loads of ifband_top
CW7    ylm    0      20f
CW8    iout   0      20f

* bench bias currents in place of the DACs
IQ     vdd    iq     {iq}
I1A    vdd    sh1l   {if1}
I1B    vdd    sh1r   {if1}
I1C    vdd    sh2l   {if1}
I1D    vdd    sh2r   {if1}
IK1A   n2l    0      {if1}
IK1B   n2r    0      {if1}
IK1C   n1r    0      {if1}
IK1D   n1l    0      {if1}
I2A    vdd    si2l   {if2}
I2B    vdd    si2r   {if2}
IK2A   ul     0      {if2}
IK2B   ur     0      {if2}
I4A    vdd    si4l   {if4}
I4B    vdd    si4r   {if4}
IK4A   ur     0      {if4}
IK4B   ul     0      {if4}
IBSA   vdd    vb1l   {if1/4}
IBSB   vdd    vb1r   {if1/4}
IBSC   vdd    vb2l   {if1/4}
IBSD   vdd    vb2r   {if1/4}
IK3A   n2l    0      {if3}
IK3B   n2r    0      {if3}

* next stage input on its own supply
VOUT   iout   load   0
VSUP2  vdd2   0      {vdd}
VCNH2  vcnh2  0      2.3
IQ2    vdd2   iq2    0.5u
XLOAD  vdd2 0 vcnh2 load load_ur iq2 ifband_splitter

* typical operating point
.nodeset v(xptat.pmos_gate)=1.894      v(xptat.pmos_cascode)=1.588   v(xptat.nmos_gate)=1.592
.nodeset v(xptat.drain_left)=2.719     v(xptat.drain_right)=2.719    v(xptat.base)=0.645
.nodeset v(xptat.wide_collector)=0.645 v(xptat.wide_emitter)=0.055   v(vcnh)=2.588
.nodeset v(vcnl)=1.155                 v(xptat.low_top)=1.35
.nodeset v(n1l)=0.577    v(n1r)=0.577    v(n2l)=0.574    v(n2r)=0.574
+ v(ul)=0.628     v(ur)=0.628     v(iq)=1.257     v(xs.a)=0.628
+ v(xs.sc)=1.271  v(xs.sp)=2.269  v(sh1l)=1.204   v(sh1r)=1.204
+ v(sh2l)=1.152   v(sh2r)=1.152   v(si2l)=1.216   v(si2r)=1.216
+ v(si4l)=1.173   v(si4r)=1.173   v(xc.cxl)=1.209 v(xc.cxr)=1.209
+ v(xc.ycl)=0.475 v(xc.ycr)=0.448 v(ylm)=2.39     v(iout)=0.628

* replicas of the core's output cascodes (as in the idle bench: the
* extracted core's devices can't be probed by name)
.subckt output_cascode_replica d g s
ED  dr 0 d 0 1
EG  gr 0 g 0 1
ES  sr 0 s 0 1
XM  dr gr sr 0 sg13_hv_nmos w=40u l=0.5u ng=4
.ends output_cascode_replica
XRCOL yl vcnl xc.ycl output_cascode_replica
XRCOR yr vcnl xc.ycr output_cascode_replica

.control
set num_threads=1
save i(vout) i(vyl) i(vyr) v(xc.ycl) v(xc.ycr)
save @n.xrcol.xm.nsg13_hv_nmos[vds] @n.xrcol.xm.nsg13_hv_nmos[vdss]
save @n.xrcor.xm.nsg13_hv_nmos[vds] @n.xrcor.xm.nsg13_hv_nmos[vdss]
save @n.xm.xmco.nsg13_hv_pmos[vds]  @n.xm.xmco.nsg13_hv_pmos[vdss]

* A failed operating point falls back to a transient one without notice,
* so the margins read the transient's first point.
tran 5n 12u

* ---------------------------------------------------------------
* Output cascode margins
* ---------------------------------------------------------------
let margin_yl = @n.xrcol.xm.nsg13_hv_nmos[vds] - @n.xrcol.xm.nsg13_hv_nmos[vdss]
let margin_yr = @n.xrcor.xm.nsg13_hv_nmos[vds] - @n.xrcor.xm.nsg13_hv_nmos[vdss]
let margin_out = @n.xm.xmco.nsg13_hv_pmos[vds] - @n.xm.xmco.nsg13_hv_pmos[vdss]
let vdsat_margin_yl_v  = margin_yl[0]
let vdsat_margin_yr_v  = margin_yr[0]
let vdsat_margin_out_v = margin_out[0]
let vdsat_margin_min_v = vdsat_margin_yl_v
if vdsat_margin_yr_v lt vdsat_margin_min_v
  let vdsat_margin_min_v = vdsat_margin_yr_v
end
if vdsat_margin_out_v lt vdsat_margin_min_v
  let vdsat_margin_min_v = vdsat_margin_out_v
end
echo "vdsat_margin_yl_v = $&vdsat_margin_yl_v"
echo "vdsat_margin_yr_v = $&vdsat_margin_yr_v"
echo "vdsat_margin_out_v = $&vdsat_margin_out_v"
echo "vdsat_margin_min_v = $&vdsat_margin_min_v"

* ---------------------------------------------------------------
* Harmonics over the last ten cycles
* ---------------------------------------------------------------
* The run is put on a 5 ns grid, and the last 1000 points span exactly
* ten cycles from 7 us on.
linearize i(vout) i(vyl) i(vyr) v(xc.ycl) v(xc.ycr)
let last  = length(time) - 1
let first = last - 1000
let phase = 2*pi*2e6*time[first,last-1]
let tone   = @iin[sin]
let ipeak  = tone[1]
let iout_a = i(vout)[first,last-1]
let core_a = i(vyr)[first,last-1] - i(vyl)[first,last-1]
foreach signal iout core
  foreach k 1 2 3
    let re = 2*mean({$signal}_a*cos($k*phase))
    let im = 2*mean({$signal}_a*sin($k*phase))
    let {$signal}_h{$k} = sqrt(re^2 + im^2)
  end
  let fund_ua = {$signal}_h1*1e6
  let gain    = {$signal}_h1/ipeak
  let h2_pct  = 100*{$signal}_h2/{$signal}_h1
  let h3_pct  = 100*{$signal}_h3/{$signal}_h1
  echo "{$signal}_fundamental_ua = $&fund_ua"
  echo "{$signal}_h2_pct = $&h2_pct"
  echo "{$signal}_h3_pct = $&h3_pct"
  echo "{$signal}_gain = $&gain"
end

* lowest output-device collector
* XMcoL and XMcoR fall with their peak current; the npn13G2 keeps its
* collector current within 1 % down to about 0.2 V of VCE.
let collectors = vector(2)
let collectors[0] = vecmin(v(xc.ycl)[first,last-1])
let collectors[1] = vecmin(v(xc.ycr)[first,last-1])
let vce_out_min_v = vecmin(collectors)
echo "vce_out_min_v = $&vce_out_min_v"

* ---------------------------------------------------------------
* CPU time
* ---------------------------------------------------------------
* user and system ticks of this ngspice process, 100 a second
let ticks = `cut -d" " -f14 /proc/$$/stat` + `cut -d" " -f15 /proc/$$/stat`
let cpu_s = ticks/100
echo "cpu_s = $&cpu_s"
.endc
.end
