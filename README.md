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

The project is at its first cut. The table below gives every row of the specification and where it stands. No figure of the filter has been measured yet, because the core, the splitter and the output mirror are not yet written as transistors.

| Row | Limit | Figure | Source |
|---|---|---|---|
| function_typ, function | selectivity at least 18 dB | not measured | pending |
| f0_trimmed, q_trimmed | 3 %, 15 % | not measured | pending |
| trim_f0_residual, trim_q_residual | 1.5 %, 10 % | not measured | pending |
| offset | ±400 nA, 3 sigma | not measured | pending |
| thd, vce_max | 1 %, 1.2 V | not measured | pending |
| dynamic_range | at least 56 dB | not measured | pending |
| power | at most 0.5 mW | not measured | pending |
| startup | at most 20 µs | not measured | pending |
| model_f0 | 1 % | not measured | pending |

Every open item, with its reason, is in signoff/pending, which CI prints at the end of each run.

## 3 Commands

The two commands below run the filter and the regression.

| Command | What it does |
|---|---|
| `make tb CORNER=slow TEMP=-40` | the tone bench of the whole filter at one corner, through `signoff sim` |
| `make test` | the trim tool's tests (pytest), then `signoff run signoff/ifband.toml`, then prints signoff/pending |

`make trim SEED=7` runs the trim bench on one mismatch sample once that bench exists. The trim search and its measurement are the Python package trim/, and its tests are in tests/.

## 4 Tools

The project needs ngspice, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the sign-off tool that judges the benches against the locked limits. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

`make lock` copies the locked limits from the shared folder into signoff/. CI never copies them and `signoff run` compares the two.
