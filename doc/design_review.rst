=================================
nickel-ifband design review table
=================================

1 Findings of the plan's review
===============================

The table below carries each finding of the architecture's design review, the fix taken into the plan and the test or run that must show it. The column "status" says what has been run so far, on the schematic at typical unless it says otherwise.

===  ===============================================  ========  ===============================================  =========================================  ==============================================
#    Failing case                                     Severity  Fix                                              Test or run                                Status
===  ===============================================  ========  ===============================================  =========================================  ==============================================
1    shift currents with no return make the core      high      matched return sink on every shifted node        tone bench; core bench node currents       tone met (24.3 dB); core bench reads -23 and
     oscillate                                                                                                                                              -13 nA of base current on nodes 1 and 2
2    unequal unit counts on one base give IOUT        high      equal counts on every capacitor-node base         tone (gain), idle (power)                  thd gain 2.15; power 0.311 mW, met
     twelve times too large
3    array junctions leave f0 9 to 12 % low           high      If1 sized for C_node; f0 law 62 + code           f0_trimmed at slow; model_f0               C_node 11.97 and 11.50 pF; f0_trimmed met
                                                                                                                                                            at slow (1.20 %); model_f0 0.26, 0.31 and
                                                                                                                                                            0.14 % with C1, C2 of the drawn core (notes 1.20)
4    f0 range held one sigma of mismatch              medium    PTAT of 8 against 64 units; re-centred law       trim_f0_residual                           met on 20 samples (worst 0.48 %)
5    search ends one code short of the nearest        medium    keep every measured code, end on the nearest,    tests/test_trim.py                         passes; see note 1
                                                                measure code 0 when every bit is rejected
6    offset budget undercounted                       medium    128-unit node-2 and output devices               offset (40 samples)                        met with the DC servo: 3 sigma bounds -262
                                                                                                                                                            and +296 nA (design notes 1.16)
7    Norton resistor draws DC from IIN                medium    1 MOhm in parallel with 1 pF, DC-blocked          every bench; idle prints the DC at IIN     idle reads zero DC at IIN
8    one cascode bias cannot serve both windows       medium    VCNH and VCNL                                    vce_max at every corner                    vce_max 1.09 V at fast; y_L cascode kept
                                                                                                                                                            saturated at 3.0 V (design notes 1.17)
9    matched output mirror too slow                   medium    one PMOS mirror, y_R through its own cascode     thd, offset                                one-diode mirror, 29 um2: H2 0.41 % at IOUT,
                                                                                                                                                            thd 0.74 % at typ (design notes 1.17)
10   weak-inversion PTAT mirror mismatch              medium    degenerated PTAT and DAC mirrors                 hold bench on mismatch samples             make hold-mc, 10 samples: worst f0 1.27 %,
                                                                                                                                                            worst Q 9.8 % (design notes 1.18)
11   start-up bench passes a dead PTAT                medium    settle into 2 % of the design I_P, branch off    startup; planted start-up fault            startup met at 3 corners; fault caught
12   CPU budget left out faults and offset            medium    offset from a checked operating point + 2 us     CI log with each bench's time              every bench prints cpu_s; CI prints the table
13   shifted bases lag and raise Q                    medium    lag budget 0.03 rad; If3, If4 set with the lag   q_trimmed, trim_q_residual                 sum of lags 0.0097 rad; trim_q_residual
                                                                                                                                                            met (worst 2.14 %)
===  ===============================================  ========  ===============================================  =========================================  ==============================================

Note 1. The search test runs the case of finding 5 under two f0 laws. Under the law 62 + code with f0(32) = 1.864 MHz the nearest measured code is 39 (+0.14 %), and the search ends there. The figures of the finding (39 at −0.54 %, 40 at +0.36 %) follow a law of about 72 + code, and under that law the search ends on code 40. Both cases pass in tests/test_trim.py, the second also through the session runner with a stand-in for ngspice that answers each code pin setting.

2 Findings of the first cut's review
====================================

The table below carries the findings of the review of the first cut.

===  ===============================================  ========  ===============================================  =========================================  ==============================================
#    Failing case                                     Severity  Fix                                              Test or run                                Status
===  ===============================================  ========  ===============================================  =========================================  ==============================================
14   shifted bases lag past the budget and distort    high      units in proportion to each shift current;       core bench prints each lag and their sum;  8 and 4 units: sum 0.0097, 0.0101, 0.0087
                                                                sum of the loop's lags at most 0.015 rad         thd at every corner                        rad at typ, slow, fast (design notes 1.14)
15   output path loses class-AB cancellation at       high      y_L and y_R paths matched up to 2 f0             thd prints H2 and H3; tone prints the      output deck: H2 0.41 % at IOUT against 0.27 %
     2 f0                                                                                                        in-band gain                               in the core, equal gains (notes 1.17)
16   y_R cascode in its linear region                 medium    y_R cascode biased for IOUT at one VBE           vce_max; idle prints the smallest          idle: 0.069 V at typ and fast with VCNL
                                                                                                                 VDS - VDSAT of the output cascodes         from a replica cascode (notes 1.17)
17   CPU budget does not hold                         medium    CPU time in the CI log, saved vectors cut,       the CI log's CPU table                     every bench prints cpu_s; one ngspice
                                                                selft=0 on microamp units                                                                   session per trim; see design notes 1.7
18   bare 1.018 in the start-up deck                  low       name it where it stands                          startup                                    named as the kit's npn13G2 nf
===  ===============================================  ========  ===============================================  =========================================  ==============================================

3 Cases of the second review of the plan
========================================

Case 1 (the start-up bench timing the first entry into the band, not the settling) was already handled by the first cut. benches/startup.sp reads the last time that the deviation from the designed I_P falls through 2 % (``meas tran settle_10us when v(deviation)=0.02 fall=last``, and the same for the 1 ms ramp), counts it from the end of the ramp, requires the end of each window to lie inside the band, and prints the worse of the two ramps. The same measure lines run on the case's waveform (in the band at 8 us, 30 % over, back for good at 45 us) read the first entry at 7.8 us and the last at 44.9 us, or 34.9 us after a 10 us ramp, which fails the 20 us limit.

4 Findings of the review of the revised plan
============================================

The table below carries the findings of the review of the revised plan, with the runs that cover them so far.

===  ===============================================  ========  ===============================================  =========================================  ==============================================
#    Failing case                                     Severity  Fix                                              Test or run                                Status
===  ===============================================  ========  ===============================================  =========================================  ==============================================
19   a netlist-only core fault cannot move            high      the core fault patches the netlist and the       model_f0 under the planted core fault      caught: model_f0 6.36 to 6.52 % with the node-1
     model_f0 once the core is drawn                            layout script alike, build = "make layout"                                                  shift junction 2 units short (design notes 1.20)
20   the drawn core's configuration has no locked     medium    copy the lock's three corners; limits file       signoff run of signoff/ifband_core.toml    the lock holds its kind, kit and corners; the
     limits file                                                locked after the core is drawn                                                              row sum_phi stands in signoff/ifband_core.toml
21   a sum of lags over every shifted base cannot     high      the sum covers the loop's bases (node-1 and      core bench: sum_phi_rad; thd               sum 0.0097, 0.0101 and 0.0087 rad at typ,
     be met                                                     node-2 cross terms of one half)                                                             slow and fast (design notes 1.14); 0.0115 to
                                                                                                                                                            0.0123 rad on the extracted core (core_lag)
22   0.03 rad does not secure 1 % THD                 medium    budget 0.015 rad, confirmed by a curve of THD    make core-study                            THD 0.39 to 0.41 % below 0.015 rad, 0.47 %
                                                                against the sum; If3, If4 within 15 %                                                       at 0.022, 2.63 % at 0.10; If3, If4 at 0.91
23   proportional node-2 units give 585 nA of         high      the measured offset row decides; DC servo        offset (40 samples), servo deck            met with the servo: 3 sigma -262 and +296 nA
     offset at 3 sigma                                          below the passband                                                                          (design notes 1.16)
24   the CPU table is priced below the first cut's    medium    budget under 200 CPU-min; one session a trim;    the CI log's CPU table                     see design notes 1.12 and the README's
     own times                                                  re-priced from the CI log                                                                   figures
25   one capacitor per state against an array of      medium    unit cells as repeated instances; crossings at   LVS of the drawn core; make crossings      unit cells written, LVS passes (design notes
     unit cells fails LVS; crossings skip ff hot                ff 85 C 3.0 V, ss -40 C 3.6 V and passives                                                  1.19); make crossings built, see design
     at low supply                                              against the opposite transistor corner                                                      notes
===  ===============================================  ========  ===============================================  =========================================  ==============================================

5 Findings of the review of the drawn core
==========================================

The table below carries the findings of the review of the drawn core, with the runs that cover them so far. The servo's loop, which that review also named, is judged by the project row servo_pm in CI.

===  ===============================================  ========  ===============================================  =========================================  ==============================================
#    Failing case                                     Severity  Fix                                              Test or run                                Status
===  ===============================================  ========  ===============================================  =========================================  ==============================================
26   the f0 code runs out at slow once the core is    high      input diode of the f0 DAC cut from 81 to 72      make trim-range (slow, fast, 20 samples    fixed: F0CODE 32.0 to 53.9 at slow and 4.6 to
     drawn                                                      units                                            each)                                      19.5 at fast at +-3 sigma; typ trims to 26
                                                                                                                                                            (design notes 1.22)
27   the Q code runs out at both ends                 high      measured the shares; larger If1 sources, sinks   make trim-range; tests/test_trim.py        fixed: QCODE 2.4 to 9.5 at slow and 4.1 to
                                                                and degeneration; Q law 9 + code over 37                                                    13.0 at fast at +-3 sigma; 1/Q sigma 0.0129 to
                                                                                                                                                            0.0058 at typ
28   make trim exits 0 on a railed die                medium    the result flags a code that ran out; make trim  tests/test_trim.py: both ends of both      passes; the benches print f0_railed and
                                                                exits 1 past 1.5 % or 10 %                       codes                                      q_railed
29   the peak moves with the signal                   high      node-2 sinks of 32 units; bootstrapped cascodes  offpeak bench, project row offpeak_gain;   fixed: offpeak_gain 8.79, 12.33 and 5.85 % at
                                                                on the four class-AB sinks; neutralising         make sweep; make shares                    typ, slow and fast against 15 % (aim 10 %
                                                                capacitors to the other half's yc; capacitor                                                missed at slow; design notes 2.6)
                                                                array a net a row
30   thd and tone trim at the corner's own condition  medium    trim at 27 C and 3.3 V, then measure at the      thd, thd_40ua, function and vce_max in CI  fixed for trim, thd and tone; see the CI run
                                                                corner                                                                                      in design notes 1.12
31   three records do not match their runs            low       rerun hold-mc on the extracted core; offset      make hold-mc (typ, slow); offset           rerun (design notes 1.22); notes 1.18 names
                                                                takes If1 from the DAC's count; name every run                                              the core of each table; the README's figures
                                                                                                                                                            name their runs
32   THD has never been run on mismatch samples       medium    measure it; size the devices at the cause        make thd-mc (10 samples at typ)            missed: 6 of 10 samples above 1 % (H2); the
                                                                                                                                                            model puts the cause in the cross devices'
                                                                                                                                                            ratios, not the input devices; in
                                                                                                                                                            signoff/pending
33   thd is missed at the ss_bcs crossing             medium    with finding 29                                  make crossings                             fixed with finding 29: 0.69 % at ss_bcs, and
                                                                                                                                                            every crossing's rows met (design notes 2.5)
===  ===============================================  ========  ===============================================  =========================================  ==============================================

6 Findings of the review of the built filter
============================================

The table below carries the findings of the review of the built filter and of the review of the plan for their repair, with the runs that cover them so far. Where a later piece of work carries the fix, the status says so.

===  ===============================================  ========  ===============================================  =========================================  ==============================================
#    Failing case                                     Severity  Fix                                              Test or run                                Status
===  ===============================================  ========  ===============================================  =========================================  ==============================================
34   the model's current gain is read at about 780    high      each array's beta from a diode-connected unit    model bench, project row model_q (model Q  fixed: model_q 0.13, 0.18 and 0.06 % at typ,
     times the state devices' current, and its Q                at its own current; base currents of each        within 3 % of the transistors')            slow and fast, model_f0 0.15, 0.17 and 0.09 %
     agrees only by two errors cancelling                       array, the cross devices' base current through                                              (design notes 1.29); model records rerun
                                                                its shift, and the core run's measured bridge
                                                                and loss in the equations
35   a class-AB sink and its bootstrapped cascode     high      a sink stack that fits one VBE, judged by the    thd at 40 uA prints the sinks' and the     open: at fast and 40 uA the sinks read 0.135
     share one VBE                                              sinks' collector current (finding 42)            forward groups' lowest VCE apart;          and 0.179 V against a knee of 0.219 V; MOS
                                                                                                                 benches/sink_knee.sp                       cascodes met the knee on node 1 but broke
                                                                                                                                                            offpeak_gain (design notes 1.28, 2.7); in
                                                                                                                                                            signoff/pending
36   Q drifts with temperature through the base       high      cancel a share of the base currents that         make shares SHARES=base; hold; make hold-  open: the shares are measured (design notes
     currents                                                   follows the state and beta (finding 41)          mc                                         1.27); attempts in design notes 2.7; q_trimmed
                                                                                                                                                            14.44 % at slow, in signoff/pending
37   the gain at f0 compresses with level and         medium    the same cancellation; dynamic range from a      thd bench's tone at f0                     dynamic range from the tone: 59.04 dB at slow
     dynamic_range reads high                                   tone at full scale                               (centre_change_pct); noise                 and 85 C (design notes 1.30); compression
                                                                                                                                                            -13.0 % at slow, printed, in signoff/pending
38   THD on mismatch samples cannot be mended by      high      a balance trim of the halves                     make thd-mc; a row on THD over samples     open, with the balance trim (later work)
     unit counts
39   two datasheet figures come from no run; the      low       the area from signoff's figure; the ports bench  make datasheet                             fixed: area from the core's run; ports bench
     followers carry no junction areas                          rerun; junction areas on the followers                                                      rerun on 51ebdea; areas in the schematic
40   the passband gain spreads about 11 % sigma over  medium    a gain trim                                      a row on the trimmed gain's spread         open, with the gain trim (later work)
     trimmed dies
41   cancelling all of the base currents overshoots   high      a cancelled share chosen with the neutralising   the three tones of the offpeak bench and   open: the shares at slow (design notes 1.27)
                                                                capacitors                                       the hold bench at typ, slow and fast       bound the share; attempts in design notes 2.7
42   the sinks cannot have 0.3 V at fast and 85 C     high      sinks judged against the unit's knee; 0.3 V for  benches/sink_knee.sp; thd figures          knee characterised (design notes 1.28); the
                                                                every other forward-active npn13G2               sink_vce_margin_v and vce_min_v            rows wait for the fix of finding 35
43   a balance trim of +-8 % covers under 1 sigma     high      about 4 bits over +-45 % a loop, split between   make thd-mc                                open, with the balance trim (later work)
                                                                a loop's L and R sources with their sinks
44   the CPU budget breaks with the balance step      high      trim rows without the balance step; five seeds   the CI log's CPU table                     open, with the balance trim (later work)
                                                                for THD over samples; longest benches first
45   wake-up within 20 us fails on the servo alone    medium    the servo's integrator keeps its charge          a wake-up row on two mismatch samples      open, with power-down (later work)
===  ===============================================  ========  ===============================================  =========================================  ==============================================

7 Faults found in the built macro and its documents
===================================================

===  ===============================================  ========  ===============================================  =========================================  ==============================================
#    Failing case                                     Severity  Fix                                              Test or run                                Status
===  ===============================================  ========  ===============================================  =========================================  ==============================================
46   npn13G2 VCE of 1.5 to 1.8 V at power-up          high      VCNH stands on followers of the state nodes      powerup_vce: 10 and 1 us ramps, every      fixed: at most 1.095 V at slow (design notes
                                                                                                                 corner                                     1.31)
47   IOUT's "output resistance" was the real part     low       pin tables give IOUT's capacitance and parallel  ports bench (a design bench)               fixed: 66 fF and 0.88 to 2.2 GOhm over the
     of a capacitive impedance                                  resistance from its admittance                                                              corners
===  ===============================================  ========  ===============================================  =========================================  ==============================================
