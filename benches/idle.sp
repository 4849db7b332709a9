ifband idle bench
* ---------------------------------------------------------------------
* idle.sp  quiescent supply power and output cascode margins
* ---------------------------------------------------------------------

.include benches/fixture.sp

* short log
.option noinit

* design dVBE
* nf_npn13g2 is the kit's npn13G2 emission coefficient.
.param nf_npn13g2 = 1.018
BDVBE  dvbe_design 0           V = {nf_npn13g2}*8.617333e-5*(temper + 273.15)*ln(8)

* replicas of the core's output cascodes XMcoL and XMcoR
* Each is the drawn device's size at its drain, gate and source voltages,
* copied by E sources so that it loads nothing. The extracted core
* numbers its devices afresh, so the drawn cascodes can't be probed by
* name; at the nominal die a replica is the same device at the same bias.
.subckt idle_cascode_replica d g s
ED  dr 0 d 0 1
EG  gr 0 g 0 1
ES  sr 0 s 0 1
XM  dr gr sr 0 sg13_hv_nmos w=40u l=0.5u ng=4
.ends idle_cascode_replica
XRCOL xdut.yl   xdut.vcnl xdut.xcore.ycl idle_cascode_replica
XRCOR iout      xdut.vcnl xdut.xcore.ycr idle_cascode_replica

.control
save i(vsup) v(vsup) @rnort[i] v(xdut.xptat.wide_emitter) v(dvbe_design)
save @n.xdut.xmirror.xmco.nsg13_hv_pmos[vds] @n.xdut.xmirror.xmco.nsg13_hv_pmos[vdss]
save @n.xrcol.xm.nsg13_hv_nmos[vds] @n.xrcol.xm.nsg13_hv_nmos[vdss]
save @n.xrcor.xm.nsg13_hv_nmos[vds] @n.xrcor.xm.nsg13_hv_nmos[vdss]

tran 100n 20u

* PTAT started
* A reference stuck at zero would pass the power row, so it is checked
* over the same window as the supply current.
meas tran dvbe_mean   avg v(xdut.xptat.wide_emitter) from=15u to=20u
meas tran dvbe_target avg v(dvbe_design)             from=15u to=20u
let dvbe_mv        = dvbe_mean*1e3
let dvbe_design_mv = dvbe_target*1e3
let ptat_ok        = abs(dvbe_mv/dvbe_design_mv - 1) lt 0.1
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_design_mv = $&dvbe_design_mv"

* macro supply
* VSUP feeds the macro alone through RSUP, and the load splitter has VSUP2.
let supply_current = -i(vsup)
meas tran supply_mean avg supply_current from=15u to=20u
meas tran supply_volt avg v(vsup)        from=15u to=20u
let idd_ua = supply_mean*1e6
echo "idd_ua = $&idd_ua"
if ptat_ok
  let power_mw = supply_mean*supply_volt*1e3
  echo "power_mw = $&power_mw"
else
  echo "check failed: PTAT dVBE more than 10 % from its design value, so no power is given"
end

* DC drawn from IIN by the Norton branch
meas tran norton_mean avg @rnort[i] from=15u to=20u
let iin_dc_na = norton_mean*1e9
echo "iin_dc_na = $&iin_dc_na"

* output cascode margins
* VDSAT is PSP's own operating-point output vdss (drain saturation voltage
* at the actual bias), and vds is PSP's internal drain-source voltage, both
* with the channel type's sign taken out, so vds - vdss is the margin.
let mirror_margin = @n.xdut.xmirror.xmco.nsg13_hv_pmos[vds] - @n.xdut.xmirror.xmco.nsg13_hv_pmos[vdss]
let yl_margin     = @n.xrcol.xm.nsg13_hv_nmos[vds] - @n.xrcol.xm.nsg13_hv_nmos[vdss]
let yr_margin     = @n.xrcor.xm.nsg13_hv_nmos[vds] - @n.xrcor.xm.nsg13_hv_nmos[vdss]
meas tran vdsat_margin_mirror_v avg mirror_margin from=15u to=20u
meas tran vdsat_margin_yl_v     avg yl_margin     from=15u to=20u
meas tran vdsat_margin_yr_v     avg yr_margin     from=15u to=20u
let vdsat_margin_min_v = vdsat_margin_mirror_v
if vdsat_margin_yl_v lt vdsat_margin_min_v
  let vdsat_margin_min_v = vdsat_margin_yl_v
end
if vdsat_margin_yr_v lt vdsat_margin_min_v
  let vdsat_margin_min_v = vdsat_margin_yr_v
end
echo "vdsat_margin_min_v = $&vdsat_margin_min_v"

* CPU time
* user and system ticks of this ngspice process, 100 a second
let ticks = `cut -d" " -f14 /proc/$$/stat` + `cut -d" " -f15 /proc/$$/stat`
let cpu_s = ticks/100
echo "cpu_s = $&cpu_s"
.endc
.end
