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

## 2 Status and results

The project is at its first cut. The whole filter (PTAT, both DACs, splitter, core and output mirror) runs as transistors at the typical, slow and fast corners, where the trim search and the two-tone bench work. The table below gives every row of the specification and where it stands. Every figure is from the schematic, with the kit's models, in the run named beside it (`signoff sim signoff/ifband.toml BENCH --corner CORNER`, 2026-12-22).

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typ | selectivity at least 18 dB | 21.73 dB (ideal 23.5 dB), after trim to F0CODE 24, QCODE 6 | tone, typ |
| function | 18 dB at every corner | 23.52 dB at slow (F0CODE 44, QCODE 2), 25.18 dB at fast (F0CODE 9, QCODE 6) | tone, slow and fast |
| startup | at most 20 us after the ramp | 0 us at typ, slow and fast (settled within the ramp) | startup, each corner |
| f0_trimmed, q_trimmed | 3 %, 15 % | not measured, no bench yet | pending |
| trim_f0_residual, trim_q_residual | 1.5 %, 10 % | not measured, no bench yet | pending |
| offset | ±400 nA, 3 sigma | not measured, no bench yet | pending |
| thd, vce_max | 1 %, 1.2 V | not measured, no bench yet | pending |
| dynamic_range | at least 56 dB | not measured, no bench yet | pending |
| power | at most 0.5 mW | not measured, no bench yet | pending |
| model_f0 | 1 % | no model yet | pending |

The trim in the tone runs ended on f0 = 1.9922 MHz and Q = 10.39 at typ, 1.9979 MHz and 10.52 at slow, and 1.9945 MHz and 10.29 at fast. The planted fault that cuts the PTAT's start-up device is caught by the startup row (`signoff run signoff/ifband.toml --only faults`, 1123 s). Every open item, with its reason, is in signoff/pending, which CI prints at the end of each run.

## 3 Commands

The two commands below run the filter and the regression.

| Command | What it does |
|---|---|
| `make tb CORNER=slow TEMP=-40` | the tone bench of the whole filter at one corner, through `signoff sim` |
| `make test` | the trim tool's tests (pytest), then `signoff run signoff/ifband.toml`, then prints signoff/pending |

`make trim SEED=7` is not built yet: the trim search runs inside the tone bench, and its own bench on mismatch samples is listed in signoff/pending. The trim search and its measurement are the Python package trim/, and its tests are in tests/.

## 4 Tools

The project needs ngspice, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the sign-off tool that judges the benches against the locked limits. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

`make lock` copies the locked limits from the shared folder into signoff/. CI never copies them and `signoff run` compares the two.
