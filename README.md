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

The macro's pins are listed below. IIN and IOUT both rest at one VBE, because the input enters at the splitter's u_L diode and the output drives the next stage's splitter. The levels and impedances are from `signoff sim signoff/ifband.toml ports --corner typ,slow,fast` (benches/ports.sp, nominal codes, IIN's resistance as the real part of its impedance at 100 kHz, IOUT's capacitance and parallel resistance from the imaginary and real parts of its admittance at 100 kHz) on commit a480e71 with the extracted core, run on 2026-12-24.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IIN | current in | signal input at one VBE (0.631 V at typ, 0.730 V at slow, 0.542 V at fast), 3.05 kΩ at typ (2.78 to 3.29 kΩ over the corners); no DC may be drawn from it |
| IOUT | current out | y_L − y_R into the next stage's input (2.6 to 4.1 kΩ) at one VBE (0.628, 0.735 and 0.530 V); its impedance at 100 kHz is capacitive: 66 fF in parallel with 1.6 GΩ at typ (0.88 to 2.2 GΩ over the corners) |
| F0CODE[5:0] | static in | f0 trim code, VDD CMOS levels |
| QCODE[3:0] | static in | Q trim code, VDD CMOS levels |

## 3 Status and results

The whole filter (PTAT, both DACs, splitter, core, output offset servo and output mirror) runs as transistors at the typical, slow and fast corners, and every row of the specification has its bench. The core is drawn (section 4): it passes the kit's DRC and LVS in `signoff run signoff/ifband_core.toml`, and every bench of signoff/ifband.toml simulates its extracted netlist. The other blocks are not drawn and run from their schematics, so signoff labels each row of the whole filter "met on the schematic". The SystemVerilog model (model/ifband.sv) is compared with the transistors' f0 at every corner by the row model_f0.

The table below is the datasheet's (doc/datasheet.md, section 3), written by `make datasheet` from the last `make test`; the datasheet names that run. Rows that are missed or not built stand in signoff/pending.

<!-- results table: written by doc/datasheet.py -->

From `make test` on commit a15d537 (filter run of 2026-12-24 19:16 UTC):

| Row | Limit | Worst | Where | Margin | Run | Kind, status |
|---|---|---|---|---|---|---|
| f0_trimmed | at most 3 % | 1.142 | slow | 1.858 | filter, extracted core, typ, slow, fast, nominal die (3 values) | binding, met on the schematic |
| q_trimmed | at most 15 % | 14.437 | slow | 0.563 | filter, extracted core, typ, slow, fast, nominal die (3 values) | binding, met on the schematic |
| trim_f0_residual | at most 1.5 % | 0.57669 | typ sample 17 | 0.9233 | filter, extracted core, typ, 20 samples (20 values) | binding, met on the schematic |
| trim_q_residual | at most 10 % | 3.178 | typ sample 8 | 6.822 | filter, extracted core, typ, 20 samples (20 values) | binding, met on the schematic |
| offset | at least -400, at most 400 nA | 225.72 | typ, 3sigma of 40 samples | 174.3 | filter, extracted core, typ, 40 samples (2 values) | binding, met on the schematic |
| thd | at most 1 % | 0.69571 | fast ipeak=2e-05 | 0.3043 | filter, extracted core, typ, slow, fast, nominal die (3 values) | binding, met on the schematic |
| dynamic_range | at least 56 dB | 58.976 | slow temp=85 | 2.976 | filter, extracted core, slow, nominal die (2 values) | binding, met on the schematic |
| power | at most 0.5 mW | 0.32743 | typ | 0.1726 | filter, extracted core, typ, nominal die (1 values) | binding, met on the schematic |
| dynamic_range_62 | at least 62 dB | 58.976 | slow temp=85 | -3.024 | filter, extracted core, slow, nominal die (2 values) | stretch, missed on the schematic (stretch) |
| thd_40ua | at most 1 % | 0.71251 | fast ipeak=4e-05 | 0.2875 | filter, extracted core, typ, slow, fast, nominal die (3 values) | stretch, met on the schematic (stretch) |
| function_typ | at least 18 dB | 23.139 | typ | 5.139 | filter, extracted core, typ, nominal die (1 values) | binding, met on the schematic |
| function | at least 18 dB | 22.543 | fast | 4.543 | filter, extracted core, typ, slow, fast, nominal die (3 values) | binding, met on the schematic |
| vce_max | at most 1.2 V | 0.80461 | slow ipeak=2e-05 | 0.3954 | filter, extracted core, typ, slow, fast, nominal die (3 values) | binding, met on the schematic |
| startup | at most 20 us | 0 | typ | 20 | filter, extracted core, typ, slow, fast, nominal die (3 values) | binding, met on the schematic |
| model_f0 | at most 1 % | 0.2812 | typ | 0.7188 | filter, extracted core, typ, slow, fast, nominal die (3 values) | binding, met on the schematic |
| servo_pm | at least 60 deg | 80.008 | fast | 20.01 | filter, extracted core, typ, slow, fast, nominal die (3 values) | binding, met on the schematic |
| offpeak_gain | at most 15 % | 11.892 | slow | 3.108 | filter, extracted core, typ, slow, fast, nominal die (3 values) | binding, met on the schematic |
| model_q | at most 3 % | 0.28297 | typ | 2.717 | filter, extracted core, typ, slow, fast, nominal die (3 values) | binding, met on the schematic |
| powerup_vce | at most 1.2 V | 1.0948 | slow | 0.1052 | filter, extracted core, typ, slow, fast, nominal die (3 values) | binding, met on the schematic |
| sum_phi | at most 0.015 rad | 0.01277 | slow | 0.00223 | core alone, extracted, typ, slow, fast, nominal die (3 values) | binding, met |

<!-- end of results table -->

The core's configuration takes its kind, kit and corners from the locked signoff/ifband_core.limits.toml, and its row sum_phi is the project's own, in signoff/ifband_core.toml. Its planted fault, a patch to the layout script that wires one L unit's base to the R node, is caught by LVS. The filter's configuration carries two planted faults: the PTAT without its start-up device, caught by the startup row, and the node-1 shift junction of the left half drawn with 6 units where its cross device's ratio needs 8 (netlist and layout alike, so LVS still matches), caught by model_f0 alone, because the transistors' f0 rises by about 7 % (2.0078 to 2.1505 MHz at typ in the fault's model run of the `make test` named above) while the model, which takes every loop's ratio as drawn, does not move. The output offset is held by a DC servo below the passband (design notes 1.16). Its loop is judged by the project's own row servo_pm in signoff/ifband.toml: the phase margin of benches/servo.sp, at least 60 deg at every corner on the extracted core. At full scale the response must stay the small-signal one off its centre too: the project row offpeak_gain (benches/offpeak.py) trims the die as in production, then sends tones of 20 uA at f0 - 5 % and f0 + 5 % and allows each gain at most 15 % from the small-signal gain at the same frequency at every corner. Before the core's bootstrapped sink cascodes, node-2 sinks of 32 units, neutralising capacitors and re-drawn capacitor array (design notes 1.24, 1.25 and 2.6) the peak moved down and sharpened with the signal, +65 % at f0 - 5 % at 20 uA; now the largest change at typ is 8.8 %, above f0, and `make sweep` plots the whole response (the datasheet's plot). At f0 itself the gain at 20 uA is 9 % below the small-signal gain, and 20 % at 40 uA (design notes 1.25); the offpeak bench's third tone, at f0, prints it in CI as centre_change_pct (12.1 % at slow), and no row judges it yet. The base currents of the devices on the capacitor nodes carry that compression and the whole drift of Q with temperature (design notes 1.27), and the noise bench takes the dynamic range from the output of the 20 uA tone, not from the small-signal gain (design notes 1.30). The model's Q is held within 3 % of the transistors' by the project row model_q (design notes 1.29). The thd bench prints the class-AB sinks' lowest VCE against the knee of a unit npn13G2 at their current (benches/sink_knee.sp) and the lowest VCE of every other forward-active npn13G2; at fast and 40 uA both are short (design notes 1.28) and stand in signoff/pending. At the crossings beyond the lock's corners (`make crossings`) every row is met, THD at ss_bcs included (0.69 %, design notes 2.5). On mismatch samples at typical (`make thd-mc`) 7 of 10 dies miss 1 % THD at 20 uA through H2, and at slow (`make hold-mc`) two of 10 dies hold Q within 17.12 and 16.33 % against 15 % (design notes 1.25); both cases are listed in signoff/pending with their figures.

## 4 Layout

![ifband_core layout](doc/ifband_core_layout.png)

doc/ifband_core_layout.png is written by `make layout` (layout/ifband_core.py); it is not drawn by hand. The core is drawn by that one klayout.db script: the capacitor array of 4 x 16 unit cap_cmim with a ring of dummies at the bottom (a net a row, each net's centroid on the centre, design notes 1.25), 24 rows of the kit's fixed npn13G2 cell above it (L and R units interleaved in each row, R drawn mirrored, dummies at the row ends), the four cascodes, then the four sg13_lv_pmos followers of the class-AB sinks' cascodes and the two neutralising capacitors at the top, and a field of Metal5 trunks on each side. It measures 0.201 mm² (signoff's figure ifband_core.area_um2 in `signoff run signoff/ifband_core.toml` on the committed layout). `make layout` writes build/layout/ifband_core.gds, extracts it with `signoff extract`, and writes build/extracted/ifband_core_units.spice, the netlist that both configurations simulate: Magic's, with the schematic's selft=0 put back on each npn13G2 unit and the shorted dummies left out (design notes 1.19). Neither file is committed.

## 5 Commands

The commands below run the filter, the layout and the regression.

| Command | What it does |
|---|---|
| `make tb CORNER=slow TEMP=-40` | the tone bench of the whole filter at one corner, through `signoff sim` |
| `make layout` | draws and extracts the core (section 4); every target that simulates the core remakes it first when it is missing or older than the layout script or the core's netlist |
| `make model` | the model bench at typical (block runs, the model in Icarus, the whole filter's .ac), then the model's self-checking bench (model/ifband_tb.sv): f0 and Q of a step's ringing and the gain of a tone at f0 against the linearised equations of the same parameters; any miss or unknown value fails |
| `make datasheet` | writes doc/datasheet.md, its plots doc/datasheet_*.png and the results table of section 3 from the last `make test`, the model's records and the layout plot |
| `make test` | the trim tool's and the benches' tests (pytest), `make layout`, then side by side `signoff run signoff/ifband_core.toml` (DRC, LVS, the core's lag row and its layout fault; its log follows) and `signoff run signoff/ifband.toml`, a table of each bench's CPU time in both runs, and signoff/pending |

`make trim SEED=7` draws one die from the kit's mismatch models at typical, with the extracted core, trims it by the production procedure (trim/) and prints every code it measured, both codes and the trimmed f0 and Q. It says when a code ran out (ended on 0 or on its top code with the value still on the far side of the target) and exits with status 1 when a final residual is past the specification's limit (1.5 % for f0, 10 % for Q). `make core` runs the core bench on the extracted core (operating point, C_node, the lag of each shifted base and the untrimmed response), and `make core-study` runs the core with other unit counts on its shifted bases and with tones off its peak (design notes 1.14 and 1.15).

The long runs below stay outside CI. Each simulates the extracted core and remakes it first when needed; `JOBS=N` sets how many runs go side by side (2 unless set), and design notes 1.18, 1.22 and 1.25 give their figures with the run that made each.

| Command | What it does |
|---|---|
| `make trim-range` | the trim bench at slow and at fast on 20 mismatch samples each (`TRIM_SAMPLES`, seed 1), trimmed at 27 C and 3.3 V; a table of both codes' mean, sigma and mean ± 3 sigma against their ends, with status 1 when a code comes within two codes of an end |
| `make thd-mc` | the thd bench (20 and 40 uA, production trim) on 10 mismatch samples at typical (`SAMPLES`, seed 1), with each figure's spread |
| `make hold-mc` | the hold bench on the nominal die and 10 mismatch samples at typical and at slow (seed 1), with each sample's worst f0 and Q error and their spread at each corner |
| `make crossings` | the startup, tone and thd benches at four corners beyond the lock's three (benches/crossings.toml): fast process at 85 C and 3.0 V (fast_3v0), slow process at −40 C and 3.6 V (slow_3v6), and the resistor, capacitor and HBT corners against the opposite MOS corner at that corner's own supply and temperature (ff_wcs, ss_bcs); thd runs at 20 uA alone, and `BENCHES=thd CROSSINGS=ss_bcs` gives one run |
| `make shares` | one offpeak run at typical (`SHARES_CORNER` for another corner), then the same measure with each source of the change at full scale taken out in turn (a group of npn13G2 devices with its junction capacitances or base currents removed, the wiring between the halves, the neutralising capacitors; benches/shares.py), a table of the change at f0 - 5 %, f0 and f0 + 5 % for each; `SHARES=base` takes the base currents apart by group and adds Q at -40 and 85 C after the 27 C trim |
| `make sweep` | the whole filter's gain against frequency (1.80 to 2.20 MHz in 50 kHz steps, `SWEEP_TONES`) at 1, 10, 20 and 40 uA at typical, each tone after the production trim, beside the small-signal gain at the same tone and codes; the table is written to doc/records/sweep_typ.csv with its command, and the datasheet plots it |
| `make model-records` | `make model`, then the model at typical three times, each writing a record to doc/records/ with the command that made it: THD against the input amplitude from 5 to 60 uA at 2.000 MHz after the model's own trim (model_thd.csv), the harmonics of a 20 uA tone (model_spectrum.csv), and the production trim on 200 mismatch draws of the model (model_trim.csv, `MODEL_SAMPLES=N` for another count); design notes 1.21 gives their figures |

Each table ends with the number of runs that printed their figures; a run that crashes or prints none of them is listed as failed and makes the exit status nonzero.

## 6 Tools

The project needs ngspice, Icarus Verilog, KLayout (with the kit's PCells), Magic and Netgen, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy, pytest and matplotlib, and `signoff`, the sign-off tool that judges the benches against the locked limits. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

`make lock` copies the locked limits from the shared folder into signoff/. CI never copies them and `signoff run` compares the two.
