=================================
nickel-ifband design review table
=================================

1 Findings of the plan's review
===============================

The table below carries each finding of the architecture's design review, the fix taken into the plan and the test or run that must show it. The column "status" says what has been run so far, on the schematic at typical unless it says otherwise.

===  ===============================================  ========  ===============================================  =========================================  ==============================================
#    Failing case                                     Severity  Fix                                              Test or run                                Status
===  ===============================================  ========  ===============================================  =========================================  ==============================================
1    shift currents with no return make the core      high      matched return sink on every shifted node        tone bench; core bench node currents       tone met (21.7 dB); core bench reads -26 and
     oscillate                                                                                                                                              -14 nA of base current on nodes 1 and 2
2    unequal unit counts on one base give IOUT        high      equal counts on every capacitor-node base         tone (gain), idle (power)                  tone gain 1.38; power 0.317 mW, met
     twelve times too large
3    array junctions leave f0 9 to 12 % low           high      If1 sized for C_node; f0 law 62 + code           f0_trimmed at slow; model_f0               C_node 12.2 and 11.7 pF; hold run at slow,
                                                                                                                                                            see design notes; no model yet
4    f0 range held one sigma of mismatch              medium    PTAT of 8 against 64 units; re-centred law       trim_f0_residual                           met on 20 samples (worst 0.56 %, F0CODE 22
                                                                                                                                                            to 27)
5    search ends one code short of the nearest        medium    keep every measured code, end on the nearest,    tests/test_trim.py                         passes; see note 1
                                                                measure code 0 when every bit is rejected
6    offset budget undercounted                       medium    128-unit node-2 and output devices               offset (40 samples)                        missed: 3 sigma bounds -424 and +414 nA
7    Norton resistor draws DC from IIN                medium    1 MOhm in parallel with 1 pF, DC-blocked          every bench; idle prints the DC at IIN     idle reads zero DC at IIN
8    one cascode bias cannot serve both windows       medium    VCNH and VCNL                                    vce_max at every corner                    vce_max 1.04 V at typ; y_L cascode leaves
                                                                                                                                                            saturation at 3.0 V, see design notes 1.10
9    matched output mirror too slow                   medium    one PMOS mirror, y_R through its own cascode     thd, offset                                thd missed (7.5 %, mostly H2 from the output
                                                                                                                                                            path)
10   weak-inversion PTAT mirror mismatch              medium    degenerated PTAT and DAC mirrors                 hold bench on mismatch samples             not run (a recorded make target is to come)
11   start-up bench passes a dead PTAT                medium    settle into 2 % of the design I_P, branch off    startup; planted start-up fault            startup met at 3 corners; fault caught
12   CPU budget left out faults and offset            medium    offset from a checked operating point + 2 us     CI log with each bench's time              every bench prints cpu_s; CI prints the table
13   shifted bases lag and raise Q                    medium    lag budget 0.03 rad; If3, If4 set with the lag   q_trimmed, trim_q_residual                 sum of lags 0.125 rad; trim_q_residual met
                                                                                                                                                            (worst 5.3 %)
===  ===============================================  ========  ===============================================  =========================================  ==============================================

Note 1. The search test runs the case of finding 5 under two f0 laws. Under the law 62 + code with f0(32) = 1.864 MHz the nearest measured code is 39 (+0.14 %), and the search ends there. The figures of the finding (39 at −0.54 %, 40 at +0.36 %) follow a law of about 72 + code, and under that law the search ends on code 40. Both cases pass in tests/test_trim.py, the second also through the session runner with a stand-in for ngspice that answers each code pin setting.

2 Findings of the first cut's review
====================================

The table below carries the findings of the review of the first cut.

===  ===============================================  ========  ===============================================  =========================================  ==============================================
#    Failing case                                     Severity  Fix                                              Test or run                                Status
===  ===============================================  ========  ===============================================  =========================================  ==============================================
14   shifted bases lag past the budget and distort    high      units in proportion to each shift current;       core bench prints each lag and their sum;  core bench: sum 0.125 rad (node-2 shift
                                                                sum of the loop's lags at most 0.015 rad         thd at every corner                        0.116 rad); not mended yet
15   output path loses class-AB cancellation at       high      y_L and y_R paths matched up to 2 f0             thd prints H2 and H3; tone prints the      thd: H2 7.17 %, H3 1.35 %; tone gain 1.38
     2 f0                                                                                                        in-band gain                               against the core's 1.77; not mended yet
16   y_R cascode in its linear region                 medium    y_R cascode biased for IOUT at one VBE           vce_max; idle prints the smallest          idle: -0.375 V on the y_R cascode; not
                                                                                                                 VDS - VDSAT of the output cascodes         mended yet
17   CPU budget does not hold                         medium    CPU time in the CI log, saved vectors cut,       the CI log's CPU table                     every bench prints cpu_s; one ngspice
                                                                selft=0 on microamp units                                                                   session per trim; see design notes 1.7
18   bare 1.018 in the start-up deck                  low       name it where it stands                          startup                                    named as the kit's npn13G2 nf
===  ===============================================  ========  ===============================================  =========================================  ==============================================

3 Cases of the second review of the plan
========================================

Case 1 (the start-up bench timing the first entry into the band, not the settling) was already handled by the first cut. benches/startup.sp reads the last time that the deviation from the designed I_P falls through 2 % (``meas tran settle_10us when v(deviation)=0.02 fall=last``, and the same for the 1 ms ramp), counts it from the end of the ramp, requires the end of each window to lie inside the band, and prints the worse of the two ramps. The same measure lines run on the case's waveform (in the band at 8 us, 30 % over, back for good at 45 us) read the first entry at 7.8 us and the last at 44.9 us, or 34.9 us after a 10 us ramp, which fails the 20 us limit.
