* ---------------------------------------------------------------
* ifband_mirror.spice  y_L minus y_R output mirror
* ---------------------------------------------------------------
* y_R sinks from IOUT through the core's own VCNL cascode, so only y_L
* is mirrored. The output transistors are sized for speed at the class-AB
* minimum of y_L, not for matching (about 1 % of X1).

.subckt ifband_mirror VDD VSS YL IOUT

* input branch, stacked diodes
XMin  pa  pa   VDD VDD sg13_hv_pmos w=8u l=2u ng=1 as=4p ad=4p ps=17u pd=17u
XMcin YL  YL   pa  VDD sg13_hv_pmos w=8u l=1u ng=1 as=4p ad=4p ps=17u pd=17u

* output branch, cascoded
XMout pb  pa   VDD VDD sg13_hv_pmos w=8u l=2u ng=1 as=4p ad=4p ps=17u pd=17u
XMco  IOUT YL  pb  VDD sg13_hv_pmos w=8u l=1u ng=1 as=4p ad=4p ps=17u pd=17u

.ends ifband_mirror
