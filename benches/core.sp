core bench: splitter and core with bench bias currents
* ---------------------------------------------------------------
* core.sp  core operating point, C_node, lag and response
* ---------------------------------------------------------------

.param if1=4.0u if2=0.8u if3=0.364u if4=0.0727u iq=0.5u

* solver
* reltol is tightened because the node currents below are nanoamps left
* from microamp branches, which reltol=1e-4 leaves 0.2 nA loose.
.option klu reltol=1e-6

* supplies and cascode gates
VDD   vdd   0     {vdd}
VCNH  vcnh  0     2.3
VCNL  vcnl  0     1.2

* signal
IIN   0     ul    dc 0 ac 1

* C_node probes, switched on one node pair at a time
ICN1L 0     n1l   dc 0 ac 0
ICN1R 0     n1r   dc 0 ac 0 180
ICN2L 0     n2l   dc 0 ac 0
ICN2R 0     n2r   dc 0 ac 0 180

* splitter and core
XS    vdd 0 vcnh ul ur iq ifband_splitter
XC    vdd 0 vcnh vcnl ul ur yl yr sh1l sh1r sh2l sh2r si2l si2r si4l si4r n1l n1r n2l n2r ifband_core

* bench bias currents in place of the DACs
IQ    vdd   iq    {iq}
I1A   vdd   sh1l  {if1}
I1B   vdd   sh1r  {if1}
I1C   vdd   sh2l  {if1}
I1D   vdd   sh2r  {if1}
IK1A  n2l   0     {if1}
IK1B  n2r   0     {if1}
IK1C  n1r   0     {if1}
IK1D  n1l   0     {if1}
I2A   vdd   si2l  {if2}
I2B   vdd   si2r  {if2}
IK2A  ul    0     {if2}
IK2B  ur    0     {if2}
I4A   vdd   si4l  {if4}
I4B   vdd   si4r  {if4}
IK4A  ur    0     {if4}
IK4B  ul    0     {if4}
IK3A  n2l   0     {if3}
IK3B  n2r   0     {if3}

* output sensed into fixed voltages
VYL   yl    0     0.8
VYR   yr    0     0.8

* typical operating point
* Started from these values the operating point converges directly;
* without them it needs gmin stepping and takes about ten times longer.
.nodeset v(n1l)=0.577    v(n1r)=0.577    v(n2l)=0.574    v(n2r)=0.574
+ v(ul)=0.628     v(ur)=0.628     v(iq)=1.257     v(xs.a)=0.628
+ v(xs.sc)=1.271  v(xs.sp)=2.269  v(sh1l)=1.221   v(sh1r)=1.221
+ v(sh2l)=1.241   v(sh2r)=1.241   v(si2l)=1.216   v(si2r)=1.216
+ v(si4l)=1.173   v(si4r)=1.173   v(xc.cxl)=1.326 v(xc.cxr)=1.326
+ v(xc.ycl)=0.392 v(xc.ycr)=0.392

.control
set num_threads=1
save v(n1l) v(n2l) v(n1r) v(n2r) v(ul) v(ur) v(sh1l) v(sh1r) v(sh2l) v(sh2r)
+ v(si2l) v(si2r) v(si4l) v(si4r) v(xc.cxl) v(xc.ycl) i(vyl) i(vyr)

* ---------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------
op
print v(n1l) v(n2l) v(n1r) v(n2r) v(ul) v(ur) v(sh1l) v(sh2l) v(xc.cxl) v(xc.ycl)
print i(vyl) i(vyr)

* 128-unit arrays, summed unit by unit
foreach array xqoutl xqab1l xqab2l xqoutr xqab1r xqab2r
  let base = 0
  let collector = 0
  foreach row 0 1 2 3 4 5 6 7
    foreach half 0 1
      foreach unit 0 1 2 3 4 5 6 7
        let base = base + @q.xc.{$array}.xr{$row}.xr{$half}.xu{$unit}.xq.qnpn13g2[ib]
        let collector = collector + @q.xc.{$array}.xr{$row}.xr{$half}.xu{$unit}.xq.qnpn13g2[ic]
      end
    end
  end
  let ib_{$array} = base
  let ic_{$array} = collector
end

* node-1 shift junctions, 8 units
foreach array xqs1l xqs1r
  let emitter = 0
  foreach unit 0 1 2 3 4 5 6 7
    let emitter = emitter + @q.xc.{$array}.xu{$unit}.xq.qnpn13g2[ie]
  end
  let ie_{$array} = emitter
end

* node-2 shift junctions, 4 units
foreach array xqs2l xqs2r
  let emitter = 0
  foreach unit 0 1 2 3
    let emitter = emitter + @q.xc.{$array}.xu{$unit}.xq.qnpn13g2[ie]
  end
  let ie_{$array} = emitter
end

* DC into each capacitor node apart from the state devices and If3
* The shift junction's emitter enters, its return sink and the bases on
* the node leave. Device currents are positive into the terminal.
let inode_n1l_na = (-ie_xqs2r - @ik1d[dc] - ib_xqoutl - ib_xqab1l)*1e9
let inode_n1r_na = (-ie_xqs2l - @ik1c[dc] - ib_xqoutr - ib_xqab1r)*1e9
let inode_n2l_na = (-ie_xqs1l - @ik1a[dc] - ib_xqab2l)*1e9
let inode_n2r_na = (-ie_xqs1r - @ik1b[dc] - ib_xqab2r)*1e9
echo "inode_n1l_na = $&inode_n1l_na"
echo "inode_n1r_na = $&inode_n1r_na"
echo "inode_n2l_na = $&inode_n2l_na"
echo "inode_n2r_na = $&inode_n2r_na"

* lowest state current
* x1 is the output device's collector, x2 the node-2 class-AB sink's.
let state = vector(4)
let state[0] = -i(vyl)
let state[1] = -i(vyr)
let state[2] = ic_xqab2l
let state[3] = ic_xqab2r
let istate_min_ua = vecmin(state)*1e6
echo "istate_min_ua = $&istate_min_ua"

* ---------------------------------------------------------------
* Untrimmed response
* ---------------------------------------------------------------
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
echo "core_gain = $&peak"

* shifted bases against the states they shift, at f0
let lag_sh1l = ph(v(sh1l)/v(n2l))
let lag_sh2l = ph(v(sh2l)/v(n1r))
let lag_si2l = ph(v(si2l)/v(ul))
let lag_si4l = ph(v(si4l)/v(ur))
let lag_sh1r = ph(v(sh1r)/v(n2r))
let lag_sh2r = ph(v(sh2r)/v(n1l))
let lag_si2r = ph(v(si2r)/v(ur))
let lag_si4r = ph(v(si4r)/v(ul))
meas ac phi_sh1l_rad find lag_sh1l at=$&f0c
meas ac phi_sh2l_rad find lag_sh2l at=$&f0c
meas ac phi_si2l_rad find lag_si2l at=$&f0c
meas ac phi_si4l_rad find lag_si4l at=$&f0c
meas ac phi_sh1r_rad find lag_sh1r at=$&f0c
meas ac phi_sh2r_rad find lag_sh2r at=$&f0c
meas ac phi_si2r_rad find lag_si2r at=$&f0c
meas ac phi_si4r_rad find lag_si4r at=$&f0c
let sum_phi_rad = abs(phi_sh1l_rad) + abs(phi_sh2l_rad)
echo "sum_phi_rad = $&sum_phi_rad"

* ---------------------------------------------------------------
* C_node
* ---------------------------------------------------------------
* C_node is Im(Y)/omega of each node, driven in antiphase on L and R
* because the class-AB sinks bridge the halves. It is read at 200 MHz,
* where it is steady to 0.1 %: the loop's share has fallen as 1/f^2, and
* the shifted bases sit above their poles, so their junctions count in
* the lag and not here.
alter @iin[acmag] = 0
alter @icn1l[acmag] = 1
alter @icn1r[acmag] = 1
ac lin 1 200meg 200meg
let cnode_n1l_pf = imag(1/v(n1l))/(2*pi*real(frequency))*1e12
let cnode_n1r_pf = imag(-1/v(n1r))/(2*pi*real(frequency))*1e12
echo "cnode_n1l_pf = $&cnode_n1l_pf"
echo "cnode_n1r_pf = $&cnode_n1r_pf"

alter @icn1l[acmag] = 0
alter @icn1r[acmag] = 0
alter @icn2l[acmag] = 1
alter @icn2r[acmag] = 1
ac lin 1 200meg 200meg
let cnode_n2l_pf = imag(1/v(n2l))/(2*pi*real(frequency))*1e12
let cnode_n2r_pf = imag(-1/v(n2r))/(2*pi*real(frequency))*1e12
echo "cnode_n2l_pf = $&cnode_n2l_pf"
echo "cnode_n2r_pf = $&cnode_n2r_pf"

* ---------------------------------------------------------------
* CPU time
* ---------------------------------------------------------------
* user and system ticks of this ngspice process, 100 a second
let ticks = `cut -d" " -f14 /proc/$$/stat` + `cut -d" " -f15 /proc/$$/stat`
let cpu_s = ticks/100
echo "cpu_s = $&cpu_s"
.endc
.end
