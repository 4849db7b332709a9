core bench: splitter and core with bench bias currents
* ---------------------------------------------------------------
* core.sp  core operating point, C_node and untrimmed response
* ---------------------------------------------------------------

.param if1=4.27u if2=0.854u if3=0.854u if4=0.171u iq=0.5u

* supplies and cascode gates
VDD  vdd 0 {vdd}
VCNH vcnh 0 2.3
VCNL vcnl 0 1.2

* signal
IIN 0 ul dc 0 ac 1

XS vdd 0 vcnh ul ur iq ifband_splitter
XC vdd 0 vcnh vcnl ul ur yl yr sh1l sh1r sh2l sh2r si2l si2r si4l si4r n1l n1r n2l n2r ifband_core

* bench bias currents in place of the DACs
IQ   vdd iq   {iq}
I1A  vdd sh1l {if1}
I1B  vdd sh1r {if1}
I1C  vdd sh2l {if1}
I1D  vdd sh2r {if1}
IK1A  n2l 0 {if1}
IK1B  n2r 0 {if1}
IK1C  n1r 0 {if1}
IK1D  n1l 0 {if1}
I2A  vdd si2l {if2}
I2B  vdd si2r {if2}
IK2A  ul 0 {if2}
IK2B  ur 0 {if2}
I4A  vdd si4l {if4}
I4B  vdd si4r {if4}
IK4A  ur 0 {if4}
IK4B  ul 0 {if4}
IK3A  n2l 0 {if3}
IK3B  n2r 0 {if3}

* output sensed into fixed voltages
VYL yl 0 0.8
VYR yr 0 0.8

.control
set num_threads=1
op
print v(n1l) v(n2l) v(n1r) v(n2r) v(ul) v(ur) v(sh1l) v(sh2l) v(xc.cxl) v(xc.ycl)
print i(vyl) i(vyr)
ac dec 200 200k 20meg
let h = mag(i(vyl) - i(vyr))
let hdb = db(h)
meas ac peak max h
meas ac fpeak when h=peak
let h3 = peak/sqrt(2)
meas ac flo when h=h3 rise=1
meas ac fhi when h=h3 fall=1
let f0c = sqrt(flo*fhi)
let qc = f0c/(fhi - flo)
echo "core_f0_hz = $&f0c"
echo "core_q = $&qc"
echo "core_gain = $&peak"
.endc
.end
