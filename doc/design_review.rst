=================================
nickel-ifband design review table
=================================

1 Findings
==========

The table below carries each finding of the architecture's design review, the fix taken into the plan and the test or run that must show it. The column "status" says what has been run so far.

===  ===============================================  ========  ===============================================  =========================================  ==============================================
#    Failing case                                     Severity  Fix                                              Test or run                                Status
===  ===============================================  ========  ===============================================  =========================================  ==============================================
1    shift currents with no return make the core      high      matched return sink on every shifted node        tone bench; core bench node currents       tone met at typ (21.7 dB)
     oscillate
2    unequal unit counts on one base give IOUT        high      equal counts on every capacitor-node base         tone (gain), idle (power)                  tone gain 1.38 at typ; idle not run
     twelve times too large
3    array junctions leave f0 9 to 12 % low           high      If1 sized for C_node; f0 law 62 + code           f0_trimmed at slow; model_f0               core bench: f0 fixed, see notes
4    f0 range held one sigma of mismatch              medium    PTAT of 8 against 64 units; re-centred law       trim_f0_residual                           not run
5    search ends one code short of the nearest        medium    keep every measured code, end on the nearest,    tests/test_trim.py                         passes; see note 1
                                                                measure code 0 when every bit is rejected
6    offset budget undercounted                       medium    128-unit node-2 and output devices               offset                                     not run
7    Norton resistor draws DC from IIN                medium    1 MOhm in parallel with 1 pF, DC-blocked          every bench; idle prints the DC at IIN     not run
8    one cascode bias cannot serve both windows       medium    VCNH and VCNL                                    vce_max at every corner                    not run
9    matched output mirror too slow                   medium    one PMOS mirror, y_R through its own cascode     thd, offset                                not run
10   weak-inversion PTAT mirror mismatch              medium    degenerated PTAT and DAC mirrors                 hold bench on mismatch samples             not run
11   start-up bench passes a dead PTAT                medium    settle into 2 % of the design I_P, branch off    startup; planted start-up fault            startup met at 3 corners; fault caught
12   CPU budget left out faults and offset            medium    offset from a checked operating point + 2 us     CI log with each bench's time              not run
13   shifted bases lag and raise Q                    medium    lag budget 0.03 rad; If3, If4 set with the lag   q_trimmed, trim_q_residual                 lag larger than budget, see notes
===  ===============================================  ========  ===============================================  =========================================  ==============================================

Note 1. The search test runs the case of finding 5 under two f0 laws. Under the law 62 + code with f0(32) = 1.864 MHz the nearest measured code is 39 (+0.14 %), and the search ends there. The figures of the finding (39 at −0.54 %, 40 at +0.36 %) follow a law of about 72 + code, and under that law the search ends on code 40. Both cases pass in tests/test_trim.py.
