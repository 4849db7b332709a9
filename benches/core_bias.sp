* ---------------------------------------------------------------
* core_bias.sp  the core bench's supplies, probes and bias currents
* ---------------------------------------------------------------
* Included by benches/core.sp (the core fed through the splitter) and
* benches/core_lag.sp (the core alone). The input nodes ul and ur are
* driven by the including deck.

.param if1=4.0u if2=0.8u if3=0.364u if4=0.0727u iq=0.5u

* supplies and cascode gates
VDD   vdd   0     {vdd}
VCNH  vcnh  0     2.3
VCNL  vcnl  0     1.2

* C_node probes, switched on one node pair at a time
ICN1L 0     n1l   dc 0 ac 0
ICN1R 0     n1r   dc 0 ac 0 180
ICN2L 0     n2l   dc 0 ac 0
ICN2R 0     n2r   dc 0 ac 0 180

* core
XC    vdd 0 vcnh vcnl ul ur yl yr sh1l sh1r sh2l sh2r si2l si2r si4l si4r n1l n1r n2l n2r vb1l vb1r vb2l vb2r ifband_core

* bench bias currents in place of the DACs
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
IBSA  vdd   vb1l  {if1/4}
IBSB  vdd   vb1r  {if1/4}
IBSC  vdd   vb2l  {if1/4}
IBSD  vdd   vb2r  {if1/4}
IK3A  n2l   0     {if3}
IK3B  n2r   0     {if3}

* output sensed into fixed voltages
VYL   yl    0     0.8
VYR   yr    0     0.8

* typical operating point
* Started from these values the operating point converges directly;
* without them it needs gmin stepping and takes about ten times longer.
.nodeset v(n1l)=0.577    v(n1r)=0.577    v(n2l)=0.574    v(n2r)=0.574
+ v(ul)=0.628     v(ur)=0.628     v(sh1l)=1.221   v(sh1r)=1.221
+ v(sh2l)=1.241   v(sh2r)=1.241   v(si2l)=1.216   v(si2r)=1.216
+ v(si4l)=1.173   v(si4r)=1.173   v(xc.cxl)=1.326 v(xc.cxr)=1.326
+ v(xc.ycl)=0.392 v(xc.ycr)=0.392

