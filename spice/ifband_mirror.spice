* ---------------------------------------------------------------
* ifband_mirror.spice  y_L minus y_R output mirror
* ---------------------------------------------------------------
* y_R sinks from IOUT through the core's own cascode XMcoR, so only y_L
* is mirrored. The input node swings with ln y_L over a 0.3 to 60 uA
* class-AB range, and its capacitance times that slope is the path's
* error, so the pair is sized for the least gate area at 1 % matching.

.subckt ifband_mirror VDD VSS VCNL YL IOUT

* mirror
XMin   YL    YL    VDD   VDD  sg13_hv_pmos w=13u l=2.2u ng=1 as=5.2p ad=5.2p ps=26.8u pd=26.8u  ; W/L 6 keeps VSG at 60 uA near 1.5 V
XMout  pd    YL    VDD   VDD  sg13_hv_pmos w=13u l=2.2u ng=1 as=5.2p ad=5.2p ps=26.8u pd=26.8u  ; W L 29 um2 gives 1 % sigma (50 nA) at 4.8 uA

* output cascode
XMco   IOUT  pg    pd    VDD  sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u  ; short, so little gate charge moves with pd

* cascode gate
* Three diodes hold XMout's VSD near 1.7 V, so it stays saturated at a
* 60 uA peak in the fast corner. Its VSD sits 0.9 V above XMin's, which
* costs about 0.2 % of ratio (10 nA of offset).
XMga   pa    pa    VDD   VDD  sg13_hv_pmos w=4u  l=1u   ng=1 as=1.6p ad=1.6p ps=8.8u  pd=8.8u
XMgb   pb    pb    pa    VDD  sg13_hv_pmos w=4u  l=1u   ng=1 as=1.6p ad=1.6p ps=8.8u  pd=8.8u
XMgc   pg    pg    pb    VDD  sg13_hv_pmos w=4u  l=1u   ng=1 as=1.6p ad=1.6p ps=8.8u  pd=8.8u
XMgs   pg    VCNL  VSS   VSS  sg13_hv_nmos w=1u  l=20u  ng=1 as=0.4p ad=0.4p ps=2.8u  pd=2.8u   ; about 0.7 uA

.ends ifband_mirror
