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

The macro's pins are listed below. IIN and IOUT both rest at one VBE, because the input enters at the splitter's u_L diode and the output drives the next stage's splitter.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IIN | current in | signal input at one VBE; no DC may be drawn from it |
| IOUT | current out | y_L − y_R into the next stage's input at one VBE |
| F0CODE[5:0] | static in | f0 trim code, VDD CMOS levels |
| QCODE[3:0] | static in | Q trim code, VDD CMOS levels |

## 3 Status and results

The project is at its first cut. The whole filter (PTAT, both DACs, splitter, core and output mirror) runs as transistors at the typical, slow and fast corners, and every row of the specification has its bench. The table below gives each row and where it stands. Every figure is from the schematic with the kit's models, in one run of `make test` on a clean clone (2026-12-22, 1934 s on 8 cores, SIGNOFF OPEN), except the startup row, which comes from `signoff sim signoff/ifband.toml startup --corner typ,slow,fast` after that deck was made to start from zero. Rows that are missed stand in signoff/pending with their figures.

| Row | Limit | Figure | Bench, corners | Status |
|---|---|---|---|---|
| function_typ | at least 18 dB | 21.67 dB, trimmed to F0CODE 24, QCODE 6 | tone, typ | met |
| function | 18 dB at every corner | 23.45 dB at slow (F0CODE 44, QCODE 2), 25.12 dB at fast (F0CODE 9, QCODE 6) | tone, slow and fast | met |
| startup | at most 20 us after the ramp | 0 us at typ, slow and fast | startup, each corner | met |
| trim_f0_residual | 1.5 % | worst 0.58 % of 20 dies (F0CODE 22 to 27) | trim, typ, 20 samples | met |
| trim_q_residual | 10 % | worst 5.18 % of 20 dies (QCODE 4 to 8) | trim, typ, 20 samples | met |
| f0_trimmed | 3 % | 3.42 % at typ (85 C, 3.0 V), 2.54 % at slow, 0.79 % at fast | hold, each corner | missed |
| q_trimmed | 15 % | 27.4 % at typ (85 C, 3.0 V), 48.3 % at slow (−40 C, 3.6 V), 9.4 % at fast | hold, each corner | missed |
| offset | ±400 nA, 3 sigma | −424.1 and +414.5 nA | offset, typ, 40 samples | missed |
| thd | 1 % at 20 uA | 7.48 % at typ, 25.8 % at slow, 6.13 % at fast | thd, each corner | missed |
| vce_max | 1.2 V | 1.036 V at typ, 0.985 V at slow, 1.049 V at fast | thd, each corner | met |
| dynamic_range | at least 56 dB | 61.14 dB at 85 C, 63.35 dB at −40 C (trimmed at 27 C and 3.3 V to F0CODE 43, QCODE 4) | noise, slow | met |
| power | 0.5 mW | 0.317 mW (95.9 uA at 3.3 V) | idle, typ | met |
| model_f0 | 1 % | no model yet | | not built |
| thd_40ua (stretch) | 1 % at 40 uA | 9.93 % at typ, 14.8 % at slow, 8.95 % at fast | thd, each corner | missed |
| dynamic_range_62 (stretch) | at least 62 dB | 61.14 dB at 85 C, 63.35 dB at −40 C | noise, slow | missed at 85 C |

The causes of the missed rows are in doc/design_notes.rst. THD comes mostly from the output path (H2 7.2 % at typ) and from the lag of the core's shifted bases, whose sum the core bench reads as 0.125 rad against a budget of 0.015 rad. The held f0 and Q move with the supply because the y_L cascode leaves saturation at 3.0 V. The offset spread is larger than the plan's budget. The planted fault that cuts the PTAT's start-up device is caught by the startup row.

## 4 Commands

The two commands below run the filter and the regression.

| Command | What it does |
|---|---|
| `make tb CORNER=slow TEMP=-40` | the tone bench of the whole filter at one corner, through `signoff sim` |
| `make test` | the trim tool's and the benches' tests (pytest), then `signoff run signoff/ifband.toml`, a table of each bench's CPU time, and signoff/pending |

`make trim SEED=7` draws one die from the kit's mismatch models at typical, trims it by the production procedure (trim/) and prints both codes and the trimmed f0 and Q. `make core` runs the core bench (operating point, C_node, the lag of each shifted base and the untrimmed response).

## 5 Tools

The project needs ngspice, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the sign-off tool that judges the benches against the locked limits. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

`make lock` copies the locked limits from the shared folder into signoff/. CI never copies them and `signoff run` compares the two.
