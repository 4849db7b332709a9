core bench: splitter and core with bench bias currents
* ---------------------------------------------------------------
* core.sp  core operating point, C_node, lag and response
* ---------------------------------------------------------------

* solver
* reltol is tightened because the node currents below are nanoamps left
* from microamp branches, which reltol=1e-4 leaves 0.2 nA loose.
.option klu reltol=1e-6

.include benches/core_bias.sp

* signal, split into u_L and u_R by the class-AB splitter
IIN   0     ul    dc 0 ac 1
XS    vdd 0 vcnh ul ur iq ifband_splitter
IQ    vdd   iq    {iq}
.nodeset v(iq)=1.257 v(xs.a)=0.628 v(xs.sc)=1.271 v(xs.sp)=2.269

* replica units (see the array currents below): collector, base, emitter
.subckt core_replica c b e
EC  cr 0 c 0 1
EB  br 0 b 0 1
EE  er 0 e 0 1
XQ  cr br er 0 npn13G2 Nx=1 selft=0
.ends core_replica
XRQOUTL xc.ycl n1l  0      core_replica
XRQOUTR xc.ycr n1r  0      core_replica
XRQAB1L n1r    n1l  0      core_replica
XRQAB1R n1l    n1r  0      core_replica
XRQAB2L n2r    n2l  0      core_replica
XRQAB2R n2l    n2r  0      core_replica
XRQX1L  xc.cxl sh1l n1l    core_replica
XRQX1R  xc.cxr sh1r n1r    core_replica
XRQX2L  xc.cxl sh2l n2l    core_replica
XRQX2R  xc.cxr sh2r n2r    core_replica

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

* array currents from replica units
* Each replica is one npn13G2 unit at its array's own terminal voltages,
* copied by E sources so that it loads nothing; the array carries its
* unit count times the replica's current. The extracted core numbers its
* devices afresh, so its arrays can't be probed by name.
foreach array qoutl qoutr qab1l qab1r qab2l qab2r
  let ib_x{$array} = 128*@q.xr{$array}.xq.qnpn13g2[ib]
  let ic_x{$array} = 128*@q.xr{$array}.xq.qnpn13g2[ic]
end
let ib_xqx1l = 8*@q.xrqx1l.xq.qnpn13g2[ib]
let ib_xqx1r = 8*@q.xrqx1r.xq.qnpn13g2[ib]
let ib_xqx2l = 4*@q.xrqx2l.xq.qnpn13g2[ib]
let ib_xqx2r = 4*@q.xrqx2r.xq.qnpn13g2[ib]

* DC into each capacitor node apart from the state devices and If3
* The shift junction returned on the node brings If1 less its cross
* device's base current, its return sink takes If1, and the bases on the
* node leave: what is left is minus the sum of those base currents.
let inode_n1l_na = -(ib_xqx2r + ib_xqoutl + ib_xqab1l)*1e9
let inode_n1r_na = -(ib_xqx2l + ib_xqoutr + ib_xqab1r)*1e9
let inode_n2l_na = -(ib_xqx1l + ib_xqab2l)*1e9
let inode_n2r_na = -(ib_xqx1r + ib_xqab2r)*1e9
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
