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

The macro's pins are listed below. IIN and IOUT both rest at one VBE, because the input enters at the splitter's u_L diode and the output drives the next stage's splitter. The levels and resistances are from `signoff sim signoff/ifband.toml ports --corner typ,slow,fast` (benches/ports.sp, nominal codes, real parts at 100 kHz).

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IIN | current in | signal input at one VBE (0.631 V at typ, 0.729 V at slow, 0.541 V at fast), 3.10 kΩ at typ (2.83 to 3.35 kΩ over the corners); no DC may be drawn from it |
| IOUT | current out | y_L − y_R into the next stage's input at one VBE (0.628, 0.735 and 0.530 V), output resistance 0.34 MΩ at typ (0.14 to 0.82 MΩ) against 2.6 to 4.1 kΩ of that input |
| F0CODE[5:0] | static in | f0 trim code, VDD CMOS levels |
| QCODE[3:0] | static in | Q trim code, VDD CMOS levels |

## 3 Status and results

The whole filter (PTAT, both DACs, splitter, core, output offset servo and output mirror) runs as transistors at the typical, slow and fast corners, and every row of the specification has its bench. The table below gives each row and where it stands. Every figure is from the schematic with the kit's models, in one run of `make test` on a clean clone of commit c9554ed (2026-12-23, 1526 s and 179.7 CPU-minutes on 8 cores, SIGNOFF OPEN). The core is not drawn yet, so no figure comes from an extracted layout. Rows that are missed or not built stand in signoff/pending.

| Row | Limit | Figure | Bench, corners | Status |
|---|---|---|---|---|
| function_typ | at least 18 dB | 24.26 dB, trimmed to F0CODE 26, QCODE 5 | tone, typ | met |
| function | 18 dB at every corner | 24.83 dB at slow (F0CODE 43, QCODE 5), 24.73 dB at fast (F0CODE 11, QCODE 6) | tone, slow and fast | met |
| startup | at most 20 us after the ramp | 0 us at typ, slow and fast | startup, each corner | met |
| trim_f0_residual | 1.5 % | worst 0.48 % of 20 dies | trim, typ, 20 samples | met |
| trim_q_residual | 10 % | worst 2.14 % of 20 dies | trim, typ, 20 samples | met |
| f0_trimmed | 3 % | 0.67 % at typ, 1.20 % at slow, 0.69 % at fast | hold, each corner | met on the schematic core |
| q_trimmed | 15 % | 6.60 % at typ, 11.71 % at slow, 4.66 % at fast | hold, each corner | met |
| offset | ±400 nA, 3 sigma | −313.4 and +339.1 nA | offset, typ, 40 samples | met |
| thd | 1 % at 20 uA | 0.74 % at typ, 0.74 % at slow, 0.80 % at fast | thd, each corner | met |
| vce_max | 1.2 V | 1.066 V at typ, 1.016 V at slow, 1.088 V at fast | thd, each corner | met |
| dynamic_range | at least 56 dB | 61.66 dB at 85 C, 63.84 dB at −40 C (trimmed at 27 C and 3.3 V to F0CODE 43, QCODE 3) | noise, slow | met |
| power | 0.5 mW | 0.311 mW (94.3 uA at 3.3 V) | idle, typ | met |
| model_f0 | 1 % | no model yet | | not built |
| thd_40ua (stretch) | 1 % at 40 uA | 0.86 % at typ, 0.80 % at slow, 0.96 % at fast | thd, each corner | met |
| dynamic_range_62 (stretch) | at least 62 dB | 61.66 dB at 85 C, 63.84 dB at −40 C | noise, slow | missed at 85 C |

The specification judges f0_trimmed on the extracted core, and the core is not drawn yet, so that row stands on the schematic for now. The output offset is held by a DC servo below the passband (design notes 1.16). Its loop is shown stable by benches/servo.sp (phase margin 79.9 to 83.2 deg), which no locked row uses, so CI does not run it. At the crossings beyond the lock's corners (`make crossings`) the thd row is missed at ss_bcs, and that case is listed in signoff/pending. The planted fault that cuts the PTAT's start-up device is caught by the startup row.

## 4 Commands

The two commands below run the filter and the regression.

| Command | What it does |
|---|---|
| `make tb CORNER=slow TEMP=-40` | the tone bench of the whole filter at one corner, through `signoff sim` |
| `make test` | the trim tool's and the benches' tests (pytest), then `signoff run signoff/ifband.toml`, a table of each bench's CPU time, and signoff/pending |

`make trim SEED=7` draws one die from the kit's mismatch models at typical, trims it by the production procedure (trim/) and prints both codes and the trimmed f0 and Q. `make core` runs the core bench (operating point, C_node, the lag of each shifted base and the untrimmed response), and `make core-study` runs the core with other unit counts on its shifted bases and with tones off its peak (design notes 1.14 and 1.15).

Two long runs stay outside CI. `make crossings` runs the startup, tone and thd benches at four corners beyond the lock's three, which benches/crossings.toml declares: fast process at 85 C and 3.0 V (fast_3v0), slow process at −40 C and 3.6 V (slow_3v6), and the resistor, capacitor and HBT corners against the opposite MOS corner at that corner's own supply and temperature (ff_wcs, ss_bcs). Each bench's runs go under build/crossings/, thd runs at 20 uA alone, and one table of the figures ends the run. A run that crashes or prints none of its figures is listed as failed and makes the exit status nonzero. `BENCHES=startup` gives a short run. `make hold-mc` runs the hold bench on the nominal die and 10 mismatch samples at typical (seed 1) and tabulates each sample's worst f0 and Q error and their spread (about 6 CPU-minutes a run).

## 5 Tools

The project needs ngspice, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the sign-off tool that judges the benches against the locked limits. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

`make lock` copies the locked limits from the shared folder into signoff/. CI never copies them and `signoff run` compares the two.
