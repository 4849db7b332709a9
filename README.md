# nickel-ifband

nickel-ifband is a hard macro in IHP SG13G2: the channel filter of a low-IF receiver. It is a current-mode, second-order, class-AB log-domain bandpass at 2.000 MHz with a Q of 10, built from npn13G2 arrays on grounded 10 pF cap_cmim capacitors. A PTAT reference sets every core current through two trim DACs, and each die is trimmed by a 6-bit f0 code and a 4-bit Q code.

## 1 Block diagram

The signal and bias paths are shown below.

```
 ifband_ptat --I_P--> ifband_dac_f0 --I_0--> ifband_dac_q
                      If1, If2, Iq            If3, If4
                           |                     |
 IIN --> ifband_splitter --u_L,u_R--> ifband_core --y_L,y_R--> ifband_mirror --> IOUT
```

## 2 Pins

The macro's pins are listed below. IIN and IOUT both rest at one VBE, because the input enters at the splitter's u_L diode and the output drives the next stage's splitter. The levels and resistances are from `signoff sim signoff/ifband.toml ports --corner typ,slow,fast` (benches/ports.sp, nominal codes, real parts at 100 kHz) on the extracted core, run on 2026-12-23 after commit 8791bb0; on the schematic core the output resistance read 0.34 MΩ at typ (0.14 to 0.82 MΩ) and the levels and input resistances were the same to 0.01 kΩ.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IIN | current in | signal input at one VBE (0.631 V at typ, 0.729 V at slow, 0.541 V at fast), 3.10 kΩ at typ (2.83 to 3.35 kΩ over the corners); no DC may be drawn from it |
| IOUT | current out | y_L − y_R into the next stage's input at one VBE (0.628, 0.735 and 0.530 V), output resistance 0.28 MΩ at typ (0.14 to 0.62 MΩ) against 2.6 to 4.1 kΩ of that input |
| F0CODE[5:0] | static in | f0 trim code, VDD CMOS levels |
| QCODE[3:0] | static in | Q trim code, VDD CMOS levels |

## 3 Status and results

The whole filter (PTAT, both DACs, splitter, core, output offset servo and output mirror) runs as transistors at the typical, slow and fast corners, and every row of the specification has its bench. The core is drawn (section 4): it passes the kit's DRC and LVS in `signoff run signoff/ifband_core.toml`, which ends SIGNOFF PASS, and every bench of signoff/ifband.toml simulates its extracted netlist. The other blocks are not drawn and run from their schematics, so signoff labels each row of the whole filter "met on the schematic"; in the table below "extracted" means that the core is the extracted one and every other block the schematic.

The "extracted" column is from `make test` on a clean clone of commit 8791bb0 (2026-12-23, 8 cores, 1578 s in all, SIGNOFF PASS for the core and SIGNOFF OPEN for the filter, 161.7 CPU-minutes for the filter's benches; an earlier run of `make layout` and `make signoff` on the same tree gave the same figures). Two more clean-clone runs, of commits 1e6917e and 19bb0ae (which changed only the CPU table and the documents), gave the same figures in 1846 s and 1830 s, with 195.4 and 191.4 CPU-minutes: every bench took about a fifth more CPU time on the same machine, and those runs missed the 30-minute budget by half a minute. Since then the core's configuration runs beside the filter's instead of before it, which takes about 2.5 minutes off the wall time. The "schematic" column is from `make test` on a clean clone of commit c9554ed (2026-12-23, 1526 s, 179.7 CPU-minutes), before the core was drawn. Rows that are missed or not built stand in signoff/pending.

| Row | Limit | Extracted core | Schematic core | Bench, corners | Status |
|---|---|---|---|---|---|
| sum_phi (the drawn core's own row) | 0.015 rad | 0.0122, 0.0123 and 0.0115 rad at typ, slow and fast | 0.0097, 0.0101 and 0.0087 rad (core bench) | core_lag, each corner | met |
| function_typ | at least 18 dB | 24.05 dB, trimmed to F0CODE 37, QCODE 5 | 24.26 dB (F0CODE 26, QCODE 5) | tone, typ | met |
| function | 18 dB at every corner | 23.82 dB at slow (F0CODE 54, QCODE 5), 24.19 dB at fast (F0CODE 21, QCODE 6) | 24.83 and 24.73 dB | tone, slow and fast | met |
| startup | at most 20 us after the ramp | 0 us at typ, slow and fast | 0 us | startup, each corner | met |
| trim_f0_residual | 1.5 % | worst 0.46 % of 20 dies | 0.48 % | trim, typ, 20 samples | met |
| trim_q_residual | 10 % | worst 2.41 % of 20 dies | 2.14 % | trim, typ, 20 samples | met |
| f0_trimmed | 3 % | 0.69 % at typ, 1.13 % at slow, 0.42 % at fast | 0.67, 1.20 and 0.69 % | hold, each corner | met |
| q_trimmed | 15 % | 6.76 % at typ, 12.35 % at slow, 4.54 % at fast | 6.60, 11.71 and 4.66 % | hold, each corner | met |
| offset | ±400 nA, 3 sigma | −263.2 and +286.9 nA | −313.4 and +339.1 nA | offset, typ, 40 samples | met |
| thd | 1 % at 20 uA | 0.76 % at typ, 0.77 % at slow, 0.80 % at fast | 0.74, 0.74 and 0.80 % | thd, each corner | met |
| vce_max | 1.2 V | 1.059 V at typ, 1.011 V at slow, 1.078 V at fast | 1.066, 1.016 and 1.088 V | thd, each corner | met |
| dynamic_range | at least 56 dB | 61.21 dB at 85 C, 63.39 dB at −40 C (trimmed at 27 C and 3.3 V to F0CODE 55, QCODE 3) | 61.66 and 63.84 dB | noise, slow | met |
| power | 0.5 mW | 0.311 mW (94.3 uA at 3.3 V) | 0.311 mW | idle, typ | met |
| model_f0 | 1 % | no model yet | | | not built |
| thd_40ua (stretch) | 1 % at 40 uA | 0.83 % at typ, 0.77 % at slow, 0.86 % at fast | 0.86, 0.80 and 0.96 % | thd, each corner | met |
| dynamic_range_62 (stretch) | at least 62 dB | 61.21 dB at 85 C, 63.39 dB at −40 C | 61.66 and 63.84 dB | noise, slow | missed at 85 C |

The drawn core's wiring adds about 1.8 pF to each node-1 and 1.25 pF to each node-2 capacitor (design notes 1.19), so the trim takes F0CODE 37 at typ where the schematic took 26, and 54 to 55 of the 63 codes at slow. The core's configuration and its row sum_phi are the project's own (signoff/ifband_core.limits.toml), not yet locked. Its planted fault, a patch to the layout script that wires one L unit's base to the R node, is caught by LVS. The output offset is held by a DC servo below the passband (design notes 1.16). Its loop is shown stable by benches/servo.sp (phase margin 79.9 to 83.2 deg on the schematic core and on the extracted one), which no locked row uses, so CI does not run it. At the crossings beyond the lock's corners (`make crossings`) the thd row is missed at ss_bcs (1.32 % on the extracted core), and that case is listed in signoff/pending. The planted fault that cuts the PTAT's start-up device is caught by the startup row.

## 4 Layout

![ifband_core layout](doc/ifband_core_layout.png)

doc/ifband_core_layout.png is written by `make layout` (layout/ifband_core.py); it is not drawn by hand. The core is drawn by that one klayout.db script: the capacitor array of 4 x 16 unit cap_cmim in common centroid with a ring of dummies at the bottom, 28 rows of the kit's fixed npn13G2 cell above it (L and R units interleaved in each row, R drawn mirrored, dummies at the row ends), the four cascodes at the top, and a field of Metal5 trunks on each side. It measures 0.165 mm² (signoff's figure ifband_core.area_um2). `make layout` writes build/layout/ifband_core.gds, extracts it with `signoff extract`, and writes build/extracted/ifband_core_units.spice, the netlist that both configurations simulate: Magic's, with the schematic's selft=0 put back on each npn13G2 unit and the shorted dummies left out (design notes 1.19). Neither file is committed.

## 5 Commands

The commands below run the filter, the layout and the regression.

| Command | What it does |
|---|---|
| `make tb CORNER=slow TEMP=-40` | the tone bench of the whole filter at one corner, through `signoff sim` |
| `make layout` | draws and extracts the core (section 4); the benches need it first |
| `make test` | the trim tool's and the benches' tests (pytest), `make layout`, then side by side `signoff run signoff/ifband_core.toml` (DRC, LVS, the core's lag row and its layout fault; its log follows) and `signoff run signoff/ifband.toml`, a table of each bench's CPU time in both runs, and signoff/pending |

`make trim SEED=7` draws one die from the kit's mismatch models at typical, trims it by the production procedure (trim/) and prints both codes and the trimmed f0 and Q. `make core` runs the core bench on the extracted core (operating point, C_node, the lag of each shifted base and the untrimmed response), and `make core-study` runs the core with other unit counts on its shifted bases and with tones off its peak (design notes 1.14 and 1.15).

Two long runs stay outside CI. `make crossings` runs the startup, tone and thd benches at four corners beyond the lock's three, which benches/crossings.toml declares: fast process at 85 C and 3.0 V (fast_3v0), slow process at −40 C and 3.6 V (slow_3v6), and the resistor, capacitor and HBT corners against the opposite MOS corner at that corner's own supply and temperature (ff_wcs, ss_bcs). Each bench's runs go under build/crossings/, thd runs at 20 uA alone, and one table of the figures ends the run. A run that crashes or prints none of its figures is listed as failed and makes the exit status nonzero. `BENCHES=startup` gives a short run. benches/crossings.toml includes signoff/ifband.toml, so `make crossings` simulates the extracted core and needs `make layout` first (design notes 1.18 gives its figures on the schematic core and on the extracted one). `make hold-mc` runs the hold bench on the extracted core too on the nominal die and 10 mismatch samples at typical (seed 1) and tabulates each sample's worst f0 and Q error and their spread (about 6 CPU-minutes a run).

## 6 Tools

The project needs ngspice, KLayout (with the kit's PCells), Magic and Netgen, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the sign-off tool that judges the benches against the locked limits. Only a last line of SIGNOFF PASS from `signoff run` is signed off; signoff/ifband_core.toml includes the project's own signoff/ifband_core.limits.toml, which the lock does not hold yet. SIGNOFF OPEN means that every failing item is on the pending list.

`make lock` copies the locked limits from the shared folder into signoff/. CI never copies them and `signoff run` compares the two.
