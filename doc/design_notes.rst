==============================
nickel-ifband design notes
==============================

1 Design failures
=================

1.1 Core centre frequency and Q at the first run
------------------------------------------------

The first run of the core bench (benches/core.sp, ``signoff sim signoff/ifband.toml core --corner typ``), with the splitter and the core fed by bench bias currents at the plan's values (If1 3.7 uA, If2 0.74 uA, If3 0.37 uA, If4 74 nA), gave f0 = 1.739 MHz, Q = 76 and a peak gain of 18.5.

Cause. f0 sat 13 % low because C_node is larger than 10 pF (the array junctions), as the plan expected. Q was far above 10 because the shifted bases lag and the base currents of the 128-unit devices act on the capacitor nodes, which together cancel most of the damping that If3 sets.

Fix. If1 was raised to 4.27 uA and If2 to 0.854 uA (If1/5). If3 and If4 were raised together by 2.3 times to 0.854 uA and 171 nA, which keeps H/Q and the zero at DC. The same bench then gave f0 = 2.0007 MHz, Q = 10.08 and a peak gain of 1.77. The Q lag budget of the plan (0.03 rad) is therefore exceeded by about three times, and the Q DAC must carry the larger If3 and If4.

1.2 DAC ratios after the core fix
---------------------------------

The DACs were first drawn for the plan's currents. The f0 DAC's input diode was cut from 88 to 76 units, so that code 26 gives I_0 = 88/76 of I_P (4.27 uA from a 3.7 uA PTAT), and the Q DAC's input diode was cut from 40 to 20 units, which doubles If3 and If4 to I_0/5 and I_0/25 at Q code 6. With the PTAT, both DACs, the splitter, the core and the output mirror, the trim bench at typical (``signoff sim signoff/ifband.toml tone --corner typ``) measured f0 = 1.811 MHz at F0CODE 16 and 2.172 MHz at F0CODE 32, and ended on F0CODE 24 and QCODE 6 with f0 = 1.9922 MHz and Q = 10.39.

1.3 Input and output levels
---------------------------

The splitter takes IIN at the u_L diode, so IIN rests at one VBE (0.63 V at typical in the core bench) with about Vt/(2 Iq) of input resistance, not at two VBE as the plan's pin table says. A two-VBE input that stays class-AB needs a feedback loop or a PNP, and neither was built in the first cut. Because the next stage's input sits at one VBE, the y_R cascode on VCNL (whose sources the PTAT sets near 0.9 V) runs in its linear region, and y_R's collector then follows IOUT. The output device's VCE stays near 0.6 V, inside the 1.2 V rule, but y_R is not cascoded as the plan intends. This is listed in signoff/pending.

1.4 Start-up time measure
-------------------------

The startup deck first timed each ramp from its start, so the 1 ms ramp read 621 us although the PTAT was inside its band long before the ramp ended. The limit counts from the end of the supply ramp, so the deck now reads the time from the end of each ramp until I_P stays within 2 % of Vt ln 8/R, and a PTAT that is already inside the band reads 0. A PTAT that never enters the band prints no value.

1.5 PTAT bias diodes in the cold
---------------------------------

The 1 ms supply ramp at -40 C stopped with 'timestep too small' at the thermal node of the npn13G2 diodes in the VCNH and VCNL stacks, which carry about 1 uA. These three diodes run with selft=0, because at that current their self-heating is in the millikelvin range. The 8 and 64 units of the dVBE cell kept the kit's self-heating until section 1.7.

1.6 Results of the first cut
----------------------------

The tone bench (trim, then tones of 10 uA at 2.0 and 1.0 MHz) met the function row at every corner in ``signoff sim signoff/ifband.toml tone --corner CORNER``: 21.73 dB at typ, 23.52 dB at slow and 25.18 dB at fast. The trim ended on F0CODE 24, 44 and 9, which leaves 19 codes of margin at the slow end and 9 at the fast end before mismatch. The startup deck read 0 us at each corner, and the planted fault that cuts the start-up device was caught by the startup row in ``signoff run signoff/ifband.toml --only faults`` (1123 s). A whole-filter transient of 30 us took about 14 minutes at typ, far longer than the plan's 4 to 6 minutes, which the remaining transient benches (thd, offset, idle) must allow for.

1.7 Cost of an operating point
------------------------------

Every .ac sweep of the trim search starts with an operating point, and the operating point dominates the bench times. On the whole filter (15,683 circuit equations) ngspice's direct Newton iteration fails, and dynamic gmin stepping converges after about 930 iterations: 17.7 s at typ with the kit's self-heating on every npn13G2, and 12.8 s with selft=0 on the core and splitter units (a single ngspice at typ, unloaded machine). The .ac of 241 points then takes 3 to 4 s.

Two remedies were tried and dropped. A .nodeset of all 155 signal and bias nets of the macro converged in 30 iterations but took longer (26 s with SPARSE, 12 s with KLU), because ngspice clears the matrix row of every nodeset node in each of those iterations. Smaller nodesets of 26 to 49 nets (the PTAT, the DAC gates, the core's nets, or all three) did not avoid gmin stepping. Source stepping alone failed and fell back to the transient operating point (3,485 iterations), and a larger gmin factor or a longer direct iteration changed little. The trim therefore runs in one ngspice session per die, driven through its prompt (trim/runner.py), which saves the deck's parsing (about 12 s with the mismatch libraries) at each step, and the core and splitter units run with selft=0. The core bench, on the splitter and core alone, converges directly from a 22-net .nodeset with KLU (about 0.25 s).

At the fast corner the trim session first stalled: the operating point at F0CODE 32 converged, but the next one (F0CODE 16) met a singular matrix at a unit of the PTAT's 64-unit array, and dynamic and true gmin stepping both failed, so one sweep took more than ten minutes. The same log shows "The temperature limiting function received NaN", and the PTAT's 72 dVBE units were then the only npn13G2 of the macro with a thermal node. Each of them carries under 0.5 uA, so they too run with selft=0 now, and the same session at the fast corner converged at F0CODE 32, 16 and 8 in about 30 s each (a loaded machine).

1.8 Output offset over 40 samples
---------------------------------

The offset deck (``signoff sim signoff/ifband.toml offset --corner typ``, 40 mismatch samples, nominal codes) gave a mean of -4.8 nA and a sigma of 139.7 nA, so the 3-sigma bounds are -424.0 and +414.4 nA against the specification's 400 nA. The plan's budget was 101 nA sigma. The largest single sample read -379 nA. Two mismatch samples of the core bench alone (``signoff sim signoff/ifband.toml core --corner typ --samples 2``) gave y_L - y_R of -104 and +293 nA, so most of the spread is in the core. That is consistent with the node-2 ratio errors that the revised plan names (a node-2 cross device against its shift junction reaches IOUT at about If1 times the error), but the share of each array was not measured. The row is listed in signoff/pending with this figure. The unit counts are to be re-derived from this row together with the lag budget of the core.

1.9 Distortion at the output
----------------------------

The thd bench (``signoff sim signoff/ifband.toml thd --corner typ --at ipeak=2e-5``) trimmed the filter to F0CODE 24 and QCODE 6 and read THD = 7.48 % at IOUT, with H2 = 7.17 % and H3 = 1.35 %, and an in-band gain of 1.14. In the review of the first cut the core's own y_L - y_R carried only 0.16 % at 2 f0 (10 uA tone) and 2.6 % THD in all at 20 uA, so the second harmonic at IOUT comes from the output path: y_L reaches IOUT through the PMOS mirror and y_R directly, and the two class-AB halves no longer cancel at 2 f0. The core's own distortion comes from the lag of its shifted bases, which the core bench (``signoff sim signoff/ifband.toml core --corner typ``) now reads as sum_phi_rad = 0.125 rad against a budget of 0.015 rad, 0.116 rad of it on the node-2 shifted base. Both causes are known and neither is mended in this cut. The highest VCE of any npn13G2 in the same run was 1.036 V, which meets vce_max.

At the other corners (``signoff sim signoff/ifband.toml thd --corner slow`` and ``--corner fast``) THD read 25.8 % at slow and 6.13 % at fast at 20 uA, and 13.7 % and 8.95 % at 40 uA (14.8 % at slow in the CI run after the PTAT units took selft=0); vce_max read 0.985 and 1.049 V. At slow the 20 uA tone came out with a gain of 3.29 (H2 22.3 %, H3 10.9 %), against 1.57 for the 10 uA tones of the tone bench and 1.81 at 40 uA. A Q that rises with the swing, as the lag of the shifted bases makes it, and the y_L cascode of section 1.10 at 3.0 V both act there, and they were not separated. The row is listed in signoff/pending.

1.10 The y_L cascode at 3.0 V
-----------------------------

The hold bench (``signoff sim signoff/ifband.toml hold --corner typ``) trimmed at 27 C and 3.3 V to F0CODE 24 and QCODE 6, then held f0 within 1.06 % and Q between 9.8 and 11.5 from -40 to 85 C at 3.3 and 3.6 V. At 3.0 V every temperature read f0 about 2.5 % lower and Q near 7.3, so the worst case was f0 = 1.931 MHz (3.43 %) and Q = 7.26 (27.4 %), both at 85 C and 3.0 V.

Cause. The output mirror's input is a stack of two diode-connected PMOS devices, so y_L sits two VSG below VDD: 1.164 V at 3.3 V but 0.864 V at 3.0 V. The y_L cascode on VCNL holds the output device's collector near 0.95 V, so at 3.0 V its drain falls below its source level and it enters its linear region (VDS = 25 mV). The output device's collector then follows y_L, and the base-collector capacitance of its 128 units couples the mirror's input into node 1, which lowers f0 and adds damping. The DC currents of the DACs and the core do not move between 3.3 and 3.0 V (operating points compared in one session). The fix is a mirror whose input keeps y_L at least one saturation voltage above the cascode's source over the supply and temperature range, which belongs with the output path of section 1.9. The same bench at slow (``--corner slow``, trimmed to F0CODE 43 and QCODE 4) held f0 within 2.54 %, but Q ran from 7.2 at 85 C and 3.0 V to 14.8 at -40 C and 3.6 V (48.3 %), so at the slow corner Q follows the supply over the whole range. At fast (F0CODE 9, QCODE 7) f0 stayed within 0.79 % and Q within 9.4 %. The rows f0_trimmed and q_trimmed are listed in signoff/pending with these figures.

1.11 Dynamic range at the slow corner
-------------------------------------

The noise bench (``signoff sim signoff/ifband.toml noise --corner slow --at temp=85``, and the same at -40 C) trims at 27 C and 3.3 V, moves the die to the corner's 3.0 V and the row's temperature, and reads DR = 61.14 dB at 85 C and 63.35 dB at -40 C, which meets the 56 dB row and misses the 62 dB stretch row at 85 C. The signal, not the noise, sets the margin: the trimmed peak gain is 1.67 at 27 C against the plan's H = 2, and at 85 C f0 sits about 2.3 % below the trimmed 1.9905 MHz, so the gain at the trimmed f0 falls to 1.11. The output noise was 13.7 nA rms in the 200 kHz band at 85 C, 20 % of its power from the kit's poly resistors, and the bench's own integration of the spectrum agreed with ngspice's total within 4e-5. The sweep must save every vector for .noise, so the bench issues ``save all`` after the trim, which saves i(vout) alone.

1.12 CPU time of the benches
----------------------------

Each bench prints its CPU time as cpu_s (the command benches count themselves and their ngspice sessions, the decks their own ngspice process), and ``make test`` prints them as a table after ``signoff run``. One run of ``make test`` on a clean clone (2026-12-22, 8 cores) gave the figures below and took 1934 s in all.

==========================  ==========================  ==============================
Bench                       Runs in a sign-off          CPU s a run
==========================  ==========================  ==============================
trim                        20 samples at typ           189 to 306
hold                        3 corners                   565 to 584
thd                         3 corners, 20 and 40 uA     577 to 763
tone                        3 corners                   377 to 565
noise                       slow, -40 and 85 C          287 and 298
offset                      40 samples at typ           32 to 59
idle                        typ                         45
startup                     3 corners                   12 to 37
==========================  ==========================  ==============================

The total was 229.8 CPU-minutes, above the plan's 200. A trim of about ten .ac sweeps is the common unit, and its cost is the operating point of section 1.7.

The design of sections 1.14 to 1.17 has fewer units (the node-2 arrays went from 256 to 8 units a base) and its clean-clone run of ``make test`` (commit c9554ed, 2026-12-23, 8 cores) took 1526 s and 179.7 CPU-minutes, with the figures below.

==========================  ==========================  ==============================
Bench                       Runs in a sign-off          CPU s a run
==========================  ==========================  ==============================
trim                        20 samples at typ           139 to 234
hold                        3 corners                   425 to 469
thd                         3 corners, 20 and 40 uA     402 to 533
tone                        3 corners                   339 to 451
noise                       slow, -40 and 85 C          185 and 187
offset                      40 samples at typ           27 to 44
idle                        typ                         19
startup                     3 corners                   16 to 18
==========================  ==========================  ==============================

With the core drawn (section 1.19), the clean-clone run of ``make test`` on commit 8791bb0 (2026-12-23, 8 cores) took 1578 s, with 161.7 CPU-minutes in the filter's benches and the figures below; the core's own configuration (DRC 19 s, LVS and extraction 39 s, its layout fault 77 s, three core_lag runs of 1.5 s) and ``make layout`` (about 1 minute) come on top.

==========================  ==========================  ==============================
Bench                       Runs in a sign-off          CPU s a run
==========================  ==========================  ==============================
trim                        20 samples at typ           126 to 187
hold                        3 corners                   425 to 444
thd                         3 corners, 20 and 40 uA     365 to 502
tone                        3 corners                   324 to 438
noise                       slow, -40 and 85 C          169 and 176
offset                      40 samples at typ           23 to 33
idle                        typ                         21
startup                     3 corners                   16
core_lag                    3 corners                   1.5
==========================  ==========================  ==============================

The model bench adds three runs (29 to 44 s of CPU each on an idle machine), and its planted core fault adds a ``make layout`` of the fault's copy and three more model runs, about two minutes of wall time after the rows. KLU was tried as the solver of every whole-filter session and deck except the noise bench's, because it took a third less CPU time for an operating point with its .ac sweep (6.5 s against 9.5 s) and for a 6 us transient (37.7 s against 56.1 s), with the same sweep to 3.4e-6. In ``make signoff`` on commit 9307a3d the total fell to 89.0 CPU-minutes, but KLU met a singular matrix in the operating points of 12 of the 20 trim samples, 2 of the 3 hold runs, 3 of the 40 offset samples and the faulted core's model run at fast, where gmin and source stepping and the transient fallback all failed, so it was dropped again.

The clean-clone run of ``.ci/run`` on commit 00d43ef (2026-12-23, 8 cores, on a machine that ran nothing else) took 781 s in all and 76.2 CPU-minutes in the benches of both configurations, with the figures below; the filter's rows took 681 s of wall time and its two faults 70 s. The CPU times of the earlier runs above were taken on machines that other runs were loading, which is why the same benches read up to twice as long there.

==========================  ==========================  ==============================
Bench                       Runs in a sign-off          CPU s a run
==========================  ==========================  ==============================
trim                        20 samples at typ           60 to 80
hold                        3 corners                   174 to 176
thd                         3 corners, 20 and 40 uA     182 to 231
tone                        3 corners                   171 to 234
noise                       slow, -40 and 85 C          74 and 82
model                       3 corners                   36 to 49
offset                      40 samples at typ           9 to 14
idle                        typ                         12
startup                     3 corners                   8 to 9
core_lag                    3 corners                   1.0 to 1.2
==========================  ==========================  ==============================

The clean-clone run of ``.ci/run`` on commit b695a39 (2026-12-23, 8 cores, nothing else running), with the new DAC laws of section 1.22, the production trim in the thd and tone benches and the servo row, took 783 s and 79.3 CPU-minutes. The servo deck adds 72 to 94 CPU-s a corner; the thd runs took 178 to 256 s, tone 197 to 209 s, hold 165 to 178 s, noise 92 and 97 s, model 45 to 54 s, and the rest as above.

The offpeak bench of section 2.6 adds 228 to 267 CPU-s a corner (``signoff run signoff/ifband.toml`` on the working tree committed with that section). The clean-clone run of ``.ci/run`` on commit 6b441cd (2026-12-24, 8 cores, nothing else running) took 684 s and 63.9 CPU-minutes in the benches of both configurations, the offpeak bench 207 to 244 CPU-s a corner. The core, output and ports decks are design benches that no row uses, and signoff does not run them; the servo deck runs for the project row servo_pm. A .nodeset start of the fast corner's operating point was tried in section 1.7 and was slower than gmin stepping, so it is not used.

The clean-clone run of ``.ci/run`` on commit d449adb (2026-12-24, 8 cores, nothing else running) ended SIGNOFF PASS in both configurations with every fault caught, but took 2467 s and 233.7 CPU-minutes, past the 40 minutes and 200 CPU-minutes that the CI budget allows. Benches that did not change read about 2.4 times their CPU time of the run on commit 6b441cd on the same kind of machine (hold 390 to 441 s against 165 to 178 s, the trim samples 97 to 163 s against 60 to 80 s, the offset samples about 35 s against 9 to 14 s), so the machine at hand is slower for the same work. The benches added in this change cost, on that run, about 17 CPU-minutes for the offpeak bench's tone at f0 (775 to 950 s a corner), about 7 for the noise bench's tone (426 and 474 s a run) and under 2 for the thd bench's knee runs; the model bench's second core run did not show. On 2 cores the run would take about 117 minutes of benches, against CI's 120, so time must be bought back before the next change adds any; this is listed in signoff/pending.

The clean-clone run of ``.ci/run`` on commit a15d537 (2026-12-24, 8 cores, nothing else running), with the power-up bench of section 1.31 and the offpeak bench's tone at f0 moved into the thd bench, ended SIGNOFF PASS in both configurations with every fault caught, and took 835 s and 84.7 CPU-minutes in the benches of both configurations, with the figures below. The machine read the unchanged benches at about their times of the run on 6b441cd, not at the 2.4 times of the run on d449adb; at that factor the same work would come to about 203 CPU-minutes, at the edge of the budget.

==========================  ==========================  ==============================
Bench                       Runs in a sign-off          CPU s a run
==========================  ==========================  ==============================
trim                        20 samples at typ           46 to 76
hold                        3 corners                   127 to 140
thd                         3 corners, 20 and 40 uA     138 to 179
tone                        3 corners                   149 to 174
offpeak                     3 corners                   236 to 277
noise                       slow, -40 and 85 C          192 and 171
servo                       3 corners                   66 to 86
powerup                     3 corners                   74 to 90
model                       3 corners                   48 to 53
offset                      40 samples at typ           9.4 to 11.1
startup                     3 corners                   15 to 21
idle                        typ                         8
core_lag                    3 corners                   1.5 to 2.7
==========================  ==========================  ==============================

1.13 Start-up from zero
-----------------------

In the same CI run signoff noted that an operating point of the startup deck converged only through ngspice's transient fallback (at slow, after gmin and source stepping failed). The deck's transients began with an operating point at a supply of 0 V, where every device is off and the solution is not unique. Both ramps now start with every node at zero (``uic``), which is the state at power-up, and no operating point is solved. ``signoff sim signoff/ifband.toml startup --corner typ,slow,fast`` then read 0 us at each corner in about 5 s of CPU each, and the planted start-up fault still gave no value at typ and slow. At fast (85 C) the cell without its start-up device started by itself within the 10 us ramp, so that corner alone does not catch the fault.

1.14 Lag of the shifted bases
-----------------------------

The first cut carried 128 units on the node-2 cross device and on its shift junction, for the offset, and the core bench read a lag of 0.116 rad on that base alone (0.125 rad in all against the budget of 0.015 rad). If3 and If4 had been raised 2.3 times to hold Q at 10, so Q was the difference of two large terms and rose with the swing.

Fix. The node-1 cross devices and their shift junctions now carry 8 units each and the node-2 pairs 4 each, because the node-2 base lags more for each unit. Each input device is one unit against an 8-unit shift junction, which keeps the input loops' count (1 x 128 = 16 x 8) and halves their lag. The cross devices' VCNH cascodes were widened from 4 to 20 um, since at a 40 uA tone the cross currents peak near 100 uA and the narrow cascode pulled the collectors into saturation. If3 and If4 are back at 0.91 of the design relations (If1/11 and If1/55 at Q code 6), and the f0 DAC's input diode went from 76 to 81 units for the smaller C_node. The offset that the fewer node-2 units would cost is held by the servo of section 1.16.

The core bench (``signoff sim signoff/ifband.toml core --corner typ,slow,fast``, rerun on commit bfafab0 with the output cascodes of section 1.17) read the figures below.

=======  =========  =====  ===============  ===============  ===============
Corner   f0 (MHz)   Q      node-1 lag       node-2 lag       sum (rad)
=======  =========  =====  ===============  ===============  ===============
typ      2.008      10.07  0.0051           0.0046           0.0097
slow     2.369      10.30  0.0052           0.0048           0.0101
fast     1.857      10.29  0.0047           0.0040           0.0087
=======  =========  =====  ===============  ===============  ===============

C_node fell to 11.97 pF on node 1 and 11.50 pF on node 2 at typ, and the bench's CPU time from 4.6 to 1.9 s. The bench runs with fixed bias currents, so f0 follows the corner's C_node here and is trimmed in the filter.

The design study ``make core-study`` (benches/core_study.py) runs the same splitter and core with other unit rows on the four shifted bases and a 20 uA tone at each variant's own f0. Its one run so far was made before the output cascodes of section 1.17 were widened (8/1 um then, 40/0.5 um now), which moves the untrimmed f0 by about 1 % and Q by about 3 % but not the lags, and it has not been rerun on the committed core. Its curve of THD against the sum of the lags is listed below (the node-1 and node-2 rows are the units of each cross device and of its junction).

========  ========  ========  ======  ==========  =======
node 1    node 2    f0 (MHz)  Q       sum (rad)   THD (%)
========  ========  ========  ======  ==========  =======
1         1         1.984     10.06   0.0039      0.53
4         4         1.990     9.62    0.0077      0.39
8         4         1.990     9.83    0.0097      0.40
8         8         1.988     10.03   0.0126      0.41
16        16        1.981     11.29   0.0222      0.47
16        128       1.900     69.8    0.1005      2.63
========  ========  ========  ======  ==========  =======

Below 0.015 rad the core's THD stays at a floor near 0.4 %, which the lag does not set, and it rises from about 0.02 rad. With one unit the current density raises it again. With If3 at the design relation, the first cut's counts give Q = 70, which is the lag that the first cut's larger If3 had hidden.


1.15 Amplitude and the off-peak response
----------------------------------------

With the lag in budget the core's THD at f0 is 0.40 % at 20 uA, but the response off the peak still moves with amplitude. ``make core-study`` (the run of section 1.14, on the core with the earlier output cascodes) drives the product core with tones at f0 and 5 % either side and reads the gain and THD at each amplitude.

==========  ==============  ==============  ==============  ==============
Tone        5 uA            10 uA           20 uA           40 uA
==========  ==============  ==============  ==============  ==============
f0 - 5 %    1.470, 0.17 %   1.908, 0.34 %   2.699, 0.51 %   2.218, 1.54 %
f0          1.974, 0.26 %   1.978, 0.37 %   1.791, 0.40 %   1.513, 0.63 %
f0 + 5 %    1.283, 0.20 %   1.209, 0.35 %   1.103, 0.46 %   0.986, 0.60 %
==========  ==============  ==============  ==============  ==============

The resonance moves down and sharpens as the swing grows. The same study with the npn13G2 junction capacitances scaled to 1 % (the HBT section's own vbic_cje, vbic_cjc and vbic_cjcp) reads 1.400, 1.475, 1.557 and 1.513 at f0 - 5 %, so the junctions cause it. Runs of the same core outside the project's benches (an ngspice scratch deck with the kit's HBT section copied and one scale changed, not kept) separated them: with the base-collector scale (vbic_cjc, which also scales CJEP) at 1 % the gain at f0 - 5 % went from 1.39 at 5 uA to 1.51 at 20 uA, and with the base-emitter scale at 1 % from 1.50 to 2.98. The base-collector capacitance is therefore the cause. The class-AB sinks are the likely carriers: each 128-unit sink has its base on one half's capacitor node and its collector on the other's, so about 0.13 pF bridges L and R. A capacitance between two log-domain nodes carries C d(V1L - V1R)/dt = C Vt d ln(X1L/X1R)/dt, whose weight in the current domain grows with X1L/X1R as one side falls to its class-AB minimum, while the grounded capacitance does not. The split between the sinks and the other base-collector capacitances was not measured.

Other causes were ruled out on the same scratch deck at f0 - 5 %. A behavioural splitter (u_L and u_R computed from the tone) gave the same rise, as did a cross-device cascode five times wider, 2 units instead of 8 and 4 on the shifted bases, and an If4 shift with a quarter of the lag. With the base currents cut 100 times the rise was larger (1.42 to 7.45), so the base currents' damping hides part of it. A first try at cascoding the class-AB sinks (an sg13_hv NMOS between each sink's collector and the opposite node, gate at a fixed 1.0 V) starved the sinks at the swing's peaks and lowered the gain at f0 from 1.53 to 1.18 at 20 uA, so it was dropped. The thd row at f0 does not see this effect, but the function ratio and any two-tone test do.


1.16 Output offset and the DC servo
-----------------------------------

A ratio error between a node-2 cross device and its shift junction reaches IOUT at about If1 times itself, and the kit gives each npn13G2 instance its own 10 % Is error. The lag of section 1.14 allows about 8 units on such a base and the offset row wants 64 or more, so the units alone cannot meet both. A DC servo (spice/ifband_servo.spice) was added instead. Two 128-unit sense arrays share the output devices' bases, each with its own emitter resistor that scales the copy to y/4, and alike PMOS mirrors compare the copies on a 2 pF integrating node. A second pole at 240 kHz follows, and a PMOS pair with 0.5 MOhm of source degeneration steers up to 0.85 uA between N2L and N2R. Two matched sinks return the pair's tails, so only a difference enters the node-2 capacitors. The servo is biased by a new I_0/10 output of the f0 DAC.

The servo deck (``signoff sim signoff/ifband.toml servo --corner typ,slow,fast``, on the core of section 1.14 with the output path of section 1.17) read the loop figures below. The passband change compares the gain with the loop running and with its filter node held by 1 F.

======  =============  ===========  =================  ========================  ============
Corner  unity gain     margin       passband change    error after a 300 nA      1 % settling
======  =============  ===========  =================  ========================  ============
typ     12.9 kHz       81.9 deg     0.048 %            4.4 nA                    48 us
slow    8.5 kHz        83.2 deg     0.008 %            5.0 nA                    75 us
fast    19.9 kHz       79.9 deg     0.060 %            3.9 nA                    30 us
======  =============  ===========  =================  ========================  ============

The offset deck on 40 samples at typ (``signoff sim signoff/ifband.toml offset --corner typ --samples 40 --seed 1``) read the figures below.

============================================  ===========  ==========  ==================
Design                                        mean (nA)    sigma       3-sigma bounds
============================================  ===========  ==========  ==================
first cut, 128-unit node-2 pairs, no servo    30.4         187.4       -531.7, +592.4
first cut with the servo                      4.9          95.8        -282.7, +292.4
8- and 4-unit shifted bases with the servo    17.0         93.1        -262.4, +296.3
============================================  ===========  ==========  ==================

The seed-1 draw differs from the draw of the CI run of section 1.8 (sigma 139.7 nA), and adding instances changes which draw each device gets, so the rows compare designs, not single dies. The remaining sigma is the output devices and the sense arrays (about 60 nA each), the output mirror (about 49 nA) and the servo's mirrors and resistors (about 25 nA), about 100 nA in all by hand. The servo adds 0.022 mW at typ. At fast the macro now draws 0.443 mW (``signoff sim signoff/ifband.toml idle --corner fast``) against 0.5 mW.


1.17 Output path
----------------

The first cut mirrored y_L through a stack of two PMOS diodes and sank y_R through a cascode whose gate bias assumed IOUT two VBE up. At 3.0 V the stack pulled YL below the y_L cascode's source (section 1.10), the y_R cascode sat in its linear region (-0.375 V of VDS - VDSAT), and y_L reached IOUT through a mirror that y_R did not pass, so the two class-AB halves stopped cancelling at 2 f0 (H2 7.17 % at IOUT against 0.16 % in the core).

Fix. The mirror is one PMOS diode and its copy (13/2.2 um, W/L near 6 for a VSG near 1.5 V at a 60 uA peak, 29 um2 for about 1 % matching), with a short output cascode whose gate sits three PMOS diodes below VDD. A standing 2 uA bias in the mirror and a buffered gate were both simulated and neither lowered H2 (0.71 % and 0.67 %), so neither was kept. Both core output cascodes are 40/0.5 um, so their VGS rises only 0.13 V at a 60 uA peak and y_L and y_R see the same source pole. VCNL is now made by a replica of an output cascode standing on a VBE, less a 0.19 V drop, so the y_R cascode tracks IOUT's VBE and the MOS corner together, and a 2 pF cmim decouples it.

The output deck (``signoff sim signoff/ifband.toml output --corner typ``, bench bias currents, 20 uA tone) read H2 0.41 % and H3 0.42 % at IOUT against 0.27 % and 0.55 % in the core's y_L - y_R, both with a gain of 2.31, and the y_R cascode's margin at 0.069 V. The idle deck read the smallest output-cascode margin as 0.069 V at typ and fast, and 0.056 to 0.082 V at -40 and 85 C and at 3.0 and 3.6 V on slow and fast in runs of the output path on the first-cut core. An 80-sample run of the mirror alone with the kit's MOS mismatch gave 49.4 nA sigma at the output. The path adds about 0.7 uA.


1.18 Crossings and mismatch of the hold bench
---------------------------------------------

``make crossings`` runs the startup, tone and thd benches at four corners beyond the lock's three, declared in benches/crossings.toml: ff at 85 C and 3.0 V (fast_3v0), ss at -40 C and 3.6 V (slow_3v6), and the resistor, capacitor and HBT corners against the opposite MOS corner at that corner's own supply and temperature (ff_wcs, ss_bcs). One run of it on the design of sections 1.14 to 1.17, with the core's schematic (the core was not yet drawn), printed the table below.

=========  ===========  ==============  ========  =======  =======  =========
Crossing   start (us)   function (dB)   THD (%)   H2 (%)   H3 (%)   VCE (V)
=========  ===========  ==============  ========  =======  =======  =========
fast_3v0   0            24.70           0.82      0.56     0.47     1.080
slow_3v6   0            23.78           0.73      0.49     0.38     1.055
ff_wcs     0            22.80           0.59      0.41     0.32     1.054
ss_bcs     0            28.53           1.74      0.92     1.08     1.039
=========  ===========  ==============  ========  =======  =======  =========

Every crossing meets its rows except thd at ss_bcs (1.74 % at 20 uA). There the trim ended on F0CODE 11 and QCODE 7, and the tone bench read an in-band gain of 3.37 against 1.8 to 2.3 at the other crossings, so the output swings about 50 % further at the same input. The cause of the higher gain was not found in this cut. The case is listed in signoff/pending under ifband_crossings.

With the core drawn (section 1.19) benches/crossings.toml, which includes signoff/ifband.toml, simulates the extracted core. ``make crossings JOBS=4`` after ``make layout`` on commit 8791bb0 (2026-12-23) printed the table below.

=========  ===========  ==============  ========  =======  =======  =========
Crossing   start (us)   function (dB)   THD (%)   H2 (%)   H3 (%)   VCE (V)
=========  ===========  ==============  ========  =======  =======  =========
fast_3v0   0            24.16           0.82      0.45     0.60     1.070
slow_3v6   0            23.86           0.73      0.41     0.50     1.051
ff_wcs     0            22.92           0.64      0.36     0.46     1.046
ss_bcs     0            26.65           1.32      0.97     0.76     1.035
=========  ===========  ==============  ========  =======  =======  =========

thd is still missed at ss_bcs (1.32 %), where the trim ended on F0CODE 21 and QCODE 7 with an in-band gain of 2.81. At ff_wcs the trim took F0CODE 56 and QCODE 1, the nearest any run has come to either end of the codes.

``make hold-mc`` ran the hold bench on the nominal die and 10 mismatch samples at typ (seed 1), on the core's schematic: this run was made before the core was drawn, and section 1.22 gives its rerun on the extracted core. Each die was trimmed at 27 C and 3.3 V (F0CODE 23 to 33, QCODE 1 to 9) and held f0 within 0.41 to 1.27 % (mean 1.00 %, sigma 0.26 %) and Q within 4.29 to 9.81 % (mean 6.92 %) from -40 to 85 C and 3.0 to 3.6 V, against 3 % and 15 %. The worst f0 sits at 85 C and 3.0 V on most dies. The DAC mirrors carry 42 to 148 nA a unit and are long strong-inversion devices, not resistor-degenerated as the plan's rule asks, and this run is the measurement of what that costs: the drift of the trimmed f0 with temperature stays within half of the row on every sample.


1.19 The drawn core
-------------------

layout/ifband_core.py draws ifband_core with klayout.db (``make layout``). The kit's fixed npn13G2 cell from sg13g2_pr.gds is placed on a 5.8 by 6.21 um pitch, at which neighbouring units share their substrate ring, in 24 rows of the 128-unit arrays (16 units of each half a row, eight rows each of the output devices, the node-1 sinks and the node-2 sinks) and 4 rows of the small arrays, each row 34 places wide with a dummy at each end and the spare places filled with dummies. L and R are interleaved and mirrored about each row's centre. The state capacitors are one 10 by 10 array of 20.37 um cap_cmim units on one Metal5 plate on VSS: 16 units for each of N1L, N1R, N2L and N2R in common centroid and a ring of 36 dummies tied to the plate. The schematic writes each capacitor as the same 16 units (16 x 20.37 um squares give 10.011 pF against 10.013 pF of the 81.65 um plate, and the kit allows at most 8 pF in one cmim). DRC and LVS are judged by ``signoff run signoff/ifband_core.toml``, with one row on the core alone: sum_phi of benches/core_lag.sp, the core without the splitter, whose input nodes sit on 16-unit diodes at Iq as the splitter's at rest.

Magic's netlist loses the schematic's selft=0 on every npn13G2 unit. The first extracted core bench took 14.3 s of CPU against 2.0 s on the schematic, and with selft=0 put back it took 2.4 s and gave the same lags. ``make layout`` therefore writes build/extracted/ifband_core_units.spice from Magic's netlist with selft=0 on each of the 852 units and the 100 dummies (every terminal and the substrate on VSS) left out, and both configurations simulate that netlist (``extracted``). Every capacitor that Magic extracts stays in it. The core's cascodes and arrays are renumbered by extraction, so the core bench reads the arrays' currents off replica units at the arrays' terminal voltages, and the idle and output decks read the cascodes' VDS - VDSAT off replicas. On the schematic the replicas agree with the devices they stand for to 0.02 % (node currents 22.827 against 22.832 nA) and exactly for the margins. The offset deck takes y_L and y_R from the mirror's devices and IOUT. The design decks run on the extracted core as well (``signoff sim signoff/ifband.toml servo --corner typ,slow,fast``, ``ports`` and ``output``): the servo's phase margin read 81.9, 83.2 and 79.9 deg as on the schematic, the real part of IOUT's impedance at 100 kHz 0.28 MΩ at typ (0.14 to 0.62 MΩ) against 0.34 MΩ (a capacitive port's 1/(w^2 R C^2), not its resistance), and the y_R cascode's margin 0.069 V. The output deck feeds the core with fixed bias currents, which put the extracted core's f0 at 1.78 MHz, so its 2 MHz tone falls off the peak (gain 0.68) and its harmonics are not comparable with those of section 1.17.

Five draws were made, each measured by the command given.

Draw 1: Metal4 buses 0.8 um apart with VSS on three tracks, bases low and collectors high. ``signoff sim signoff/ifband_core.toml core --corner typ,slow,fast`` read sum_phi 0.0172, 0.0166 and 0.0171 rad against 0.015, C_node 13.98 pF on N1L against 11.96 pF on the schematic, and f0 1.759 MHz at typ. Cause: the SH1L bus lay 0.25 um from the ycR bus of the row below (35.6 fF) and beside SH1R (21.1 fF), and the node buses of the two halves lay side by side.

Draw 2: VSS on a Metal5 bus over the emitters, eight tracks 0.7 um apart, each shifted base beside the node that its shift junction returns on (which moves with it), and the halves' bus order swapped from row to row. The same command read sum_phi 0.0118, 0.0119 and 0.0110 rad. On the whole filter ``signoff sim signoff/ifband.toml thd --corner typ`` read THD 1.04 % (H2 0.19 %, H3 0.90 %) against 0.74 % on the schematic, while the tone bench read 24.60 dB and the hold bench 0.80 % and 7.55 %. Cause: the wiring bridged the halves, N1L to N1R by 266 fF and N2L to N2R by 235 fF, and coupled the nodes to the yc cascode sources, which swing with the logarithm of the output current, by 200 to 273 fF. The same thd run on a copy of that netlist without its N1L-N1R and N2L-N2R capacitors read 0.59 % (H3 0.43 %), so the bridging, not the nodes' added load, set the distortion, as the class-AB sinks' own base-collector capacitance does in section 1.15.

Draw 3: a VSS line on every row boundary and the yc buses 1.5 um from the node buses cut the node-to-yc coupling to 25 to 52 fF, but N1L-N1R still read 239 fF. Magic run on the npn13G2 block alone (the capacitor array cut from the GDS) put 158 fF of it in the block: 44 fF in the small rows, where the two halves' node buses lay side by side, and most of the rest where the Metal3 lines of the sinks' collectors cross the other half's bus, about 0.5 fF a crossing if the crossings carry all of it.

Draw 4: R units mirrored about the ring's centre line, so L buses lie low and R buses high and no line of one half crosses a bus of the other, the output devices and the two sinks each in rows of their own, and in the capacitor array a VSS strap between the two straps of every channel and a VSS strip between every two plates of a row. The bridging fell to 72 fF (N1) and 71 fF (N2), about 50 fF of each in the capacitor array, whose path was not found. ``signoff sim signoff/ifband.toml thd --corner typ,slow,fast`` read THD 0.74, 0.74 and 0.78 % at 20 uA and 0.81, 0.67 and 0.83 % at 40 uA. But ``signoff sim signoff/ifband_core.toml core_lag --corner typ,slow,fast`` read sum_phi 0.0152 rad at typ (0.0147 to 0.0152): the shifted-base buses of the small rows lay 0.22 um from the boundary VSS lines, and SH1L carried 89 fF against 45 fF in draw 2.

Draw 5 (the committed layout): the small rows stand on rings of their own at a 7.11 um pitch (pSD rings abutting), so the VSS lines between them lie 0.67 um from each row's outer bus. SH1L carries 62 fF, and the same core_lag command read sum_phi 0.0115 to 0.0123 rad. The extracted nodes carry 1.79 to 1.84 pF (N1) and 1.25 pF (N2) of wiring, over 80 % of it to VSS, so the core bench (``signoff sim signoff/ifband.toml core --corner typ``, extracted core) reads C_node 13.95 and 12.81 pF against 11.96 and 11.50 pF on the schematic, an untrimmed f0 of 1.776 MHz against 2.008 MHz and Q 9.96 against 10.07, and the trim takes a higher F0CODE (section 3 of the README).


1.20 The real-number model
--------------------------

model/ifband.sv integrates the four capacitor nodes of section 1 of the architecture in the voltage domain with Heun's method at a fixed 1 ns step, one line a term. A shifted base lags its state by tau = C_k Vt/I_k, about 0.4 ns, far below a period but also below the step, so the model takes it to first order (S = V - tau dV/dt, with the slope of the last evaluation) instead of as a state of its own, which would need a step below tau. Its parameters come from three block runs of the model bench (benches/model.py) at each corner, none of them the whole filter: ifband_ptat with both DACs at codes 26 and 6 into sources at the levels of the core's nodes (If1 to If4, Iq, with a PTAT dVBE check), one npn13G2 unit at 0.25 and 1 uA (Vt) and at 35 nA and 0.5 uA (current gain), and an .ac of ifband_core at 2 MHz with each node pair driven in antiphase and the other pair held by 1 F (C1, C2 and the two lags). The whole filter's .ac at the same codes gives the transistors' f0 that model_f0 compares. The model's f0 came closer to the transistors' in three steps, each measured by ``signoff sim signoff/ifband.toml model --corner typ`` and listed below.

========================================================  ============  ============  ==============
Core run for C1 and C2                                    C1, C2 (pF)   f0 error      Q (model)
========================================================  ============  ============  ==============
core and servo, bench bias currents                       14.67, 12.83  +0.68 %       11.32
core and servo fed by the PTAT and both DACs              14.71, 12.87  +0.35 %       11.44
the same, with the arrays' base currents in the model     14.71, 12.87  +0.26 %       9.86
========================================================  ============  ============  ==============

The core bench's C_node (13.95 and 12.81 pF at 200 MHz) misses three loads that act at f0: the Miller share of the output devices' base-collector capacitance, since the cascode sources ycL and ycR move against node 1 below their pole near 80 MHz; the servo's 128-unit sense arrays on node 1; and the drains of the DACs' return sinks. With all three the model bench read model_f0 = 0.26, 0.31 and 0.14 % at typ, slow and fast (``--corner typ,slow,fast``), with the model's Q at 9.86, 9.93 and 10.20 against the transistors' 9.54, 9.54 and 9.86 at the same codes. The base currents (current gain 782 for a state unit and 773 for a cross unit at typ) take about 0.17 from 1/Q and 0.1 % from f0. The model leaves out the capacitance that bridges the halves and the feed-forward of the cross devices' base-emitter junctions, which is where the rest of its Q differs. The current gains of this section were read with the base current forced, at about 780 times the state devices' current; section 1.29 replaces them and the terms that the model left out.

``make model`` runs the model bench at typ and then model/ifband_tb.sv, which predicts f0, Q and the gain at f0 from the same parameters (the quiescent states from the node balance, then the determinant of the linearised equations, a quadratic in s) and measures them on a step's ringing and a tone at the predicted f0. It read f0 -0.001 %, Q -0.002 % and gain -0.016 % from the prediction. A copy of the model with If3 raised by 10 % (a scratch run, not kept) failed it on Q (-8.7 %) and gain (-8.7 %) with exit status 1.

The planted core fault (tests/faults/core_shift_junction_short.patch) draws the left half's node-1 shift junction with 6 units against its 8-unit cross device, in the netlist and the layout script alike. ``signoff sim signoff/ifband.toml core --corner typ`` read the extracted core's f0 1.903 MHz against 1.776 MHz with Q and sum_phi nearly unchanged (9.99, 0.0128 rad), LVS matched 918 devices, and in a run of ``signoff run signoff/ifband.toml --only faults`` (stopped after this fault's run had ended) model_f0 read 6.36 to 6.52 % over the three corners against 0.14 to 0.31 % on the clean core. In ``make signoff`` on commit d7026eb both faults of the filter's configuration were caught (faults 2 of 2) and the core's layout fault too. The Makefile's check of the extracted unit count now takes the count from the layout script, which checks its own against the schematic's, because the fault's core has 850 units.


1.21 Long records of the model
------------------------------

``make model-records`` runs the model bench at typ and then benches/model_records.py, which writes three records to doc/records/ with the command that made each in its first line. Each runs the model on the parameters of that model run; each die is trimmed by the production search (trim/search.py) on the model's pulse response, read on the trim's .ac grid. The committed records are from the run of 2026-12-23 on commit b695a39, with the DAC laws of section 1.22 (``make model-records``, 13 minutes on 8 cores; its model bench read model_f0 = 0.28 % at typ and the self-checking bench passed with f0 -0.000 %, Q -0.003 % and gain -0.017 % from the prediction). An earlier run on the old laws (after commit 9307a3d, model_f0 0.263 %) gave the same THD and spectrum at F0CODE 37 and QCODE 6, and its trim record is described after the list.

- THD against amplitude (model_thd.csv), 5 to 60 uA at 2.000 MHz after the model's trim to F0CODE 26 and QCODE 8 (f0 2.0044 MHz, Q 9.760): THD 0.007 % at 5 uA, 0.054 % at 20 uA and 0.155 % at 60 uA, all H3. The gain at f0 falls from 1.77 at 5 uA to 1.51 at 20 uA and 1.17 at 60 uA. In scratch runs on the old laws' die (not kept), the gain held at 2.138 at every amplitude with the base currents left out, and fell to 1.68 at 20 uA with the lag left out, so the model's compression is the base currents' and the lag works against it. The transistors instead gain more with the signal (finding 29 of the review of the drawn core), from terms the model leaves out.
- The spectrum of a 20 uA tone (model_spectrum.csv): odd harmonics only, H3 at -65.4 dBc and H5 at -87.6 dBc.
- The trim over 200 mismatch draws (model_trim.csv, seeds 1 to 200). Each term of a translinear loop carries its Is ratio, with 10 % sigma a kit instance averaged over the units of the loop, the PTAT moves every current together by 1.8 %, and each node keeps a return-pair residual of 0.6 % of If1. Every draw trimmed: F0CODE 14 to 34 (mean 25.8, sigma 3.3) and QCODE 4 to 11 (mean 7.4, sigma 1.2), with f0 within -0.57 and +0.59 % of 2 MHz and Q within -2.97 and +2.93 % of 10. On the old laws (``--jobs 7``, 15 minutes) the draws trimmed to F0CODE 23 to 46 and QCODE 2 to 10, with f0 within 0.52 % and Q within 2.4 %; the transistors' untrimmed Q spread wider then (QCODE down to 1 on the 20 typical samples, finding 27), because their return pairs' residuals were larger than the model's draw, which section 1.22 has since reduced.

The records were rerun with the model of section 1.29 (``make model-records`` on 2026-12-24 after commit da47e98, about an hour beside other runs on 8 cores; its model bench passed the self-checking bench with Q -0.003 % and gain -0.012 % from the prediction): after the model's trim to F0CODE 26 and QCODE 7 (f0 2.0107 MHz, Q 9.977) the gain at 2.000 MHz falls from 1.73 at 5 uA to 1.48 at 20 uA and 1.13 at 60 uA, and THD rises from 0.045 % to 0.19 % and 0.41 %, all H3 (H3 at -54.3 dBc for a 20 uA tone); the 200 draws all trimmed, to F0CODE 12 to 36 (mean 25.6, sigma 4.1) and QCODE 3 to 11 (mean 6.7, sigma 1.3), with f0 within -0.59 and +0.62 % and Q within -3.2 and +3.0 %. The figures above the list are of the model before section 1.29, whose base currents were about a third smaller.

Failure. The first trim record ended 87 of 200 draws outside 1 % in f0 or 5 % in Q, with Q up to 63 and a second peak near 1 MHz on some codes. A draw starts from the nominal rest voltages, away from its own DC point, and its output drifted by 10 to 30 nA over the 30 us record, more than the ringing of the pulse (about 5 nA), so the DFT read the drift. Fix: the model's pulse response subtracts the same run without the pulse (benches/model_sim.py), which leaves the small-signal response around the drift; on the nominal die the two agree to the last digit (model_f0 0.263 % before and after). The model has no output servo, so a draw keeps its output offset (0.41 uA on seed 35); a log-domain core is linear in its currents, so the offset does not move f0 or Q beyond the base currents' share.


1.22 Trim ranges on the drawn core
----------------------------------

The drawn core adds about 1.8 pF to each node-1 and 1.25 pF to each node-2 capacitor, so with the f0 DAC's 81-unit input diode a typical die trimmed to F0CODE 37 and a slow one near 56, and the Q code's spread over mismatch was about three codes a sigma. ``make trim-range`` runs the trim bench at slow and at fast on 20 mismatch samples each (seed 1, the extracted core), each die trimmed as in production at 27 C and 3.3 V on the corner's process, and tabulates both codes. Its runs of 2026-12-23 on the working tree after commit 2342f8f with the old laws, and on the working tree committed as b695a39 with the new laws, printed the tables below (``make trim-range JOBS=8``, 6.7 minutes and about 45 CPU-minutes each).

=======  ======  ==============================  ==============================
Corner   Code    Old laws: mean, sigma, +-3 s    New laws: mean, sigma, +-3 s
=======  ======  ==============================  ==============================
slow     F0CODE  56.05, 4.20: 43.5 to 68.6       42.95, 3.66: 32.0 to 53.9
slow     QCODE   3.90, 2.67: -4.1 to 11.9        5.95, 1.19: 2.4 to 9.5
fast     F0CODE  21.25, 2.94: 12.4 to 30.1       12.05, 2.48: 4.6 to 19.5
fast     QCODE   6.95, 3.09: -2.3 to 16.2        8.55, 1.47: 4.1 to 13.0
=======  ======  ==============================  ==============================

With the old laws the slow F0CODE ran past 63 at +3 sigma, and QCODE past both ends at slow and fast; one slow sample ended on QCODE 0 with Q still below 10 (9.935, flagged as ran out). With the new laws every code keeps two codes to spare at both corners, and the 40 dies trimmed within 0.65 % in f0 and 2.74 % in Q. The typical nominal die now trims to F0CODE 26 and QCODE 7 (hold bench of ``make hold-mc``).

Before the Q law was chosen, the share of each source of the untrimmed Q's spread was measured on 12 dies at typ, each with one kind of the kit's mismatch switched on (scratch runs of one .ac sweep at codes 37 and 5 through trim/'s die fixture, not kept): sigma of 1/Q 0.0129 with all of them, 0.0079 with the resistors' alone, 0.0048 with the MOS devices' alone, 0.0044 with the HBTs' alone and none with the capacitors'. The resistors are the rppd degeneration of the f0 DAC's If1 sources and return sinks: each If1 source and its sink meet on a capacitor node, and their difference stays there as a residual that moves 1/Q. Widening those resistors to 2 um at the same squares (16 times the area) took the resistors' share to 0.0016, and doubling the length and width of the If1 sources and sinks and their references took the MOS share to 0.0026; with both, all mismatch gave 0.0058. The If2, Iq and servo mirrors of the DAC take the same lengths, so every ratio is between devices of one length.

The laws are now:

- f0: the input diode has 72 units (``.param dac_f0_input_units`` in spice/ifband_dac_f0.spice, which benches/offset.sp takes for its design If1), so I_0 = (62 + F0CODE)/72 of I_P, 4.5 uA at code 26.
- Q: the fixed part has 9 units and the input diode 37, so If3 = I_0 (9 + QCODE)/185, a step of about 6 % of Q (the measured dies' 1/Q step is 5 to 6 % of 1/Q a code). The trim sets the f0 bits at QCODE 7, the new nominal code, and the model bench, the offset and idle decks and the fixture run at codes 26 and 7.

The trim search's result now says when a code ran out: it ended on 0 or on its top code with the measured value still on the far side of the target. The benches print it as f0_railed and q_railed, and ``make trim`` prints it and exits with status 1 when a final residual is past 1.5 % in f0 or 10 % in Q. tests/test_trim.py covers dies beyond each end of each code and at each end without running out, and the exit status of ``make trim`` on each.

The trim, thd and tone benches now trim at 27 C and 3.3 V on the corner's process and then measure at the corner's own supply and temperature, as the hold and noise benches did. At ss_bcs this moved the thd row from 1.32 to 1.06 % (section 2.5).

``make hold-mc JOBS=8`` (the hold bench at typ and at slow on the nominal die and 10 mismatch samples each, seed 1, extracted core, the design committed as b695a39, 8.5 minutes, 155 to 180 CPU-s a run) read the figures below.

======  =================  ======================  ===========================  ==========================
Corner  Nominal die f0, Q  Sample codes            Samples' worst f0 error (%)  Samples' worst Q error (%)
======  =================  ======================  ===========================  ==========================
typ     0.69 %, 6.59 %     F0 23 to 30, Q 6 to 10  0.53 to 1.13 (mean 0.84)     5.14 to 10.89 (mean 7.60)
slow    1.14 %, 14.60 %    F0 39 to 47, Q 5 to 8   0.68 to 1.47 (mean 1.13)     8.42 to 15.02 (mean 11.48)
======  =================  ======================  ===========================  ==========================

One slow sample holds Q within 15.02 %, past the q_trimmed limit of 15 % that the specification sets on the nominal die, and the nominal slow die is at 14.60 %. At slow Q rises by 11.6 % from 27 to -40 C (the nominal die: 10.26 at 27 C and 3.3 V, 11.45 at -40 C and 3.0 V), and the trim's residual of up to half a step adds to that; with the old Q law the same die read 12.35 % only because its residual was 0.7 %. The case is listed in signoff/pending; no fix has been tried yet.

The first ``make thd-mc`` failed on all 10 samples with no figures: signoff passes a row's amplitude (ipeak) only to the runs of that row, and the thd rows have no samples, so the sample runs had no SIGNOFF_IPEAK. The target now gives both amplitudes with ``--at ipeak=2e-5,4e-5``. ``make thd-mc JOBS=7`` (the thd bench at 20 and 40 uA on 10 mismatch samples at typ, seed 1, production trim, the design committed as b695a39, 12.7 minutes) read THD 0.71 to 2.27 % at 20 uA (mean 1.35 %, sigma 0.51 %) and 0.76 to 2.66 % at 40 uA, against 0.76 and 0.83 % on the nominal die: 6 of the 10 samples miss 1 % at 20 uA. H3 stays at 0.55 to 0.59 %, and H2 spreads from 0.30 to 2.18 %. Eight dies at typ with one kind of mismatch each (scratch runs of benches/thd.py at 20 uA through trim/'s die fixture, not kept) gave H2 0.10 to 2.30 % with the HBTs' mismatch alone and 0.29 to 0.45 % with the MOS devices' alone, so the spread is the npn13G2 arrays'. The model (scratch runs of model/ifband.sv at 20 uA with one term's L and R ratios set apart, not kept) puts it in the cross devices' ratios to their shift junctions: H2 0.88 % with the node-1 ratios 5 % above and below one (8 units, about 1.4 sigma of their difference), 0.56 % with the node-2 ratios 7 % apart (4 units), 0.29 % with the output devices 1.25 % apart, and 0.24 % with the input devices 10 % apart. The input devices are therefore not the cause, and sizing them was not tried. The model has no servo, so its offsets stay, and its shares are estimates; the cross devices' units are held few by the lag of section 1.14, so the fix is a change of the core and its drawing. The case is listed in signoff/pending.

The servo's phase margin (benches/servo.sp) is now the project row servo_pm in signoff/ifband.toml, at least 60 deg at typ, slow and fast on the extracted core. In the clean-clone run of commit b695a39 it read 82.7, 83.9 and 80.8 deg at typ, slow and fast.

At the new nominal codes 26 and 7 the model bench compares the model with the transistors near 2 MHz at typ. In the same run model_f0 read 0.28, 0.32 and 0.16 % at typ, slow and fast (transistors' f0 1.9988, 1.7010 and 2.3844 MHz; model Q 10.34, 10.42 and 10.71 against the transistors' 10.03, 10.03 and 10.37).


1.23 The response at full scale
-------------------------------

benches/sweep.py trims the whole filter as in production, then sends one tone of a given amplitude and frequency and prints its gain over 20 whole cycles from 20 us beside the small-signal gain at the same tone, codes and condition (an .ac sweep of the same session). ``make sweep JOBS=8`` runs it at typ on the extracted core at 1, 10, 20 and 40 uA and nine tones from 1.80 to 2.20 MHz and writes doc/records/sweep_typ.csv with its command. Its run of 2026-12-23 on the design committed as b695a39 (15.7 minutes, 111 CPU-minutes) read the gains below, each with its change from the small-signal gain.

==========  ===============  ===============  ===============  ===============
Tone (MHz)  1 uA             10 uA            20 uA            40 uA
==========  ===============  ===============  ===============  ===============
1.80        0.81 (+0.9 %)    0.87 (+7.7 %)    0.95 (+18.4 %)   1.09 (+35.9 %)
1.90        1.33 (+1.4 %)    1.65 (+25.8 %)   2.17 (+65.5 %)   2.51 (+91.3 %)
1.95        1.70 (+1.4 %)    2.26 (+34.8 %)   2.65 (+58.3 %)   2.41 (+44.0 %)
2.00        1.87 (+0.1 %)    2.08 (+11.2 %)   2.08 (+11.4 %)   1.89 (+1.3 %)
2.10        1.31 (-1.7 %)    1.25 (-6.3 %)    1.19 (-10.5 %)   1.12 (-15.6 %)
2.20        0.85 (-1.4 %)    0.82 (-4.3 %)    0.80 (-7.5 %)    0.76 (-11.5 %)
==========  ===============  ===============  ===============  ===============

The peak moves down and sharpens with the signal, as finding 29 of the review of the drawn core found on the design before section 1.22: at 20 uA the gain 5 % below f0 is 65 % above its small-signal value and 5 % above f0 10 % below it. Sections 1.24 to 1.26 measure its sources and change the core; the table above is the design before them, and the record and the datasheet's plot now hold the run of section 1.26.


1.24 Sources of the change at full scale
----------------------------------------

Each source was taken out of the whole filter in turn, on the extracted core of the design committed as 8ea28d6, at typ. A group of npn13G2 devices got a copy of the kit's npn13G2 subcircuit with the named junction capacitances at zero (or its base currents cut 1000 times, ibei and iben), or the extracted capacitors between a net of the left half and one of the right were left out. Each variant was trimmed as in production (27 C, 3.3 V), then took an .ac sweep and tones of 20 uA at 1.90 and 2.10 MHz, each gain against the small-signal gain at the same frequency: the measure of the offpeak bench (section 2.6). These runs were scratch scripts driving trim/'s die fixture on the cells of a signoff sim run; benches/shares.py now holds the same method, and ``make shares`` runs it on the present design (table below this one). The first row reproduced ``make sweep``'s figures of section 1.23 (+65.5 and -10.5 %).

==========================================================================  ======  ==========  ==========
Taken out                                                                   Codes   f0 - 5 %    f0 + 5 %
==========================================================================  ======  ==========  ==========
nothing                                                                     26, 7   +65.5 %     -10.5 %
base-collector capacitance of the four class-AB sinks                       20, 7   -0.5 %      -9.2 %
all junction capacitances of the four sinks                                 17, 7   -0.3 %      -9.8 %
base-collector capacitance of the node-1 sinks                              23, 8   +22.5 %     -7.9 %
base-collector capacitance of the node-2 sinks                              23, 7   +15.4 %     -10.2 %
junction capacitances of the output devices                                 23, 8   +60.9 %     -9.2 %
junction capacitances of the cross devices and their shift junctions        26, 6   +65.6 %     -11.4 %
junction capacitances of the input devices and their shift junctions        26, 7   +65.8 %     -10.4 %
junction capacitances of the splitter                                       26, 7   +64.7 %     -10.6 %
all extracted wiring between an L net and an R net                          25, 7   +54.6 %     -10.5 %
wiring N1L-N1R, N2L-N2R, N1L-N2R, N1R-N2L                                   25, 7   +48.5 %     -10.0 %
wiring N1L-N1R, N1L-ycR, N1R-ycL, ycL-ycR                                   26, 7   +56.7 %     -10.8 %
base currents of every npn13G2 of the core, splitter and servo (1/1000)     26, 9   +859.9 %    -3.0 %
==========================================================================  ======  ==========  ==========

The class-AB sinks' base-collector capacitance carries the whole rise below f0: each sink has its base on one half's capacitor node and its collector on the other's, 0.24 pF on 128 units at zero bias. Split by node, the node-1 and node-2 sinks carry it about equally, and the shares do not add (either pair alone leaves 15 to 23 %). The wiring between the halves carries about a sixth of it. Written in the halves' common and differential voltages, a bridge C_b between two log-domain nodes adds 2 C_b to the differential capacitance and nothing to the common mode; the node equations are then exact only while the product X_L X_R stays constant, and at full swing the product moves at 2 f0, so a term C_b VT d(ln X_L X_R)/dt times the output state appears at f0, where it changes the damping and the frequency. The fall above f0 is the base currents' (-3 % without them): the bases on a capacitor node draw X/beta, which in the log domain is a loss in X squared, and it also damps the rise below f0 (without base currents the rise is +860 %).

The capacitor array's 50 fF of each node pair (section 1.19) was found by extracting the array alone (the drawn GDS cut below the npn13G2 block, with labels on the trunks): 50.2 fF N1L-N1R and 50.2 fF N2L-N2R, equal for both pairs, while the channels between rows of one node differ between the pairs, so the coupling lay within the rows. Each core row held L and R plates of one node, and a row's L strap ran 1.5 um from the top edge of every plate of the row, R plates included (and the R strap below it beside the L plates): 1.8 fF a plate edge by the extractor's TopMetal1 sidewall rule (162 aF/um over 1.9 um), 32 such edges a node pair, about 56 fF against the 50 fF extracted. The VSS straps parted the straps of a channel but not a strap from its own row's plates.


1.25 The core at full scale: sinks, bootstraps and the capacitor array
----------------------------------------------------------------------

The changes below are each an attempt of section 2.6; this section gives the design as committed.

Node-2 sinks of 32 units. The node-2 sinks share their base with no other device, so they went from 128 to 32 units, a quarter of the bridge. Node 2 then rests VT ln 4 higher at the same sink currents, and every loop through node 2 takes the ratio back in its unit counts: the node-1 cross device has 2 units against its 8-unit shift junction, the node-2 cross device 8 against 2, and the If4 input device 1 against a 2-unit shift (1 x 32 = 16 x 2). Each shifted base carries 10 units, against 16 and 8 before. core_lag read sum_phi 0.0117, 0.0128 and 0.0125 rad at typ, slow and fast (0.0115 to 0.0123 before).

Capacitor array a net a row. Each core row now holds the 8 plates of one net, in the order N1L N2L N1R N2R N2R N1R N2L N1L, so each net's centroid is the array's centre, no strap runs beside a plate of the other half, and the two channels where an L row meets an R row hold no strap (plates 12 um apart, beyond the extractor's 8 um). The extracted N1L-N1R coupling fell from 72 to 22 fF and N2L-N2R from 71 to 5.6 fF.

Bootstrapped cascodes. Each sink's collector now sits on a node (VI) held still by a 2-unit npn13G2 cascode into the other half's node, whose base (VB) is driven by an sg13_lv_pmos source follower from the sink's own base: VB = V_node + VSG, and the cascode's VBE follows the sink's current as the sink's does, so VI = VSG - VT ln(N_sink/2) stays put whatever the current. The sink's base-collector capacitance then lies between its node and a still node, and only the cascode's 4 fF still spans the halves. A fixed cascode would not have helped: its emitter moves as the sink's node does, inverted, and the charge of that node comes from the other half's node through the cascode, the same cross term as before; a fixed gate also starved the sinks at the swing's peaks (section 1.15). The followers are 10 by 1 um in wells tied to their sources and take I_0/4 each from four new sources of ifband_dac_f0; every terminal stays below 1.5 V. An operating point at typ on the cells of the offpeak run of section 2.6 (codes 26 and 7, a scratch deck) put VB1L at 0.94 V and VI1L at 0.25 V with node 1 at 0.58 V, and VB2L at 0.97 V and VI2L at 0.29 V with node 2 at 0.61 V; the thd bench now prints the lowest VCE of the sinks and their cascodes over the 20 uA tone. In ``make crossings`` (section 2.5) that was 0.29 V (a node-2 cascode) at slow_3v6 and 0.28 V at ss_bcs, both at -40 C, but at 85 C VSG and the VBE fall together and a node-1 sink ran down to 0.14 V at fast_3v0 and 0.145 V at ff_wcs. That is below the 0.4 V from which the kit states its npn13G2 model valid; at that current density the model's collector current is within e^(-VCE/VT), about 1 %, of its forward value, and every row was met there. A higher VI (a shorter follower) would take the same margin from the cascodes at -40 C; that balance was not tried.

Neutralising capacitors. A 0.2 pF cap_cmim from each node 1 to the other half's output cascode source (ycR for N1L), which moves against that half's node by the cascode's VGS, carries a current against what still crosses the halves, and it also offsets part of the base currents' fall above f0. Its value comes from the runs of section 2.6. Each sits on its own Metal5 bottom plate above the follower rows; the two TopMetal1 lines to the node trunks lie 30 um apart.

f0 DAC. Without the node-2 sinks' 96 units of junction capacitance the nodes lost about 0.4 pF and a typical die trimmed to F0CODE 17 and a fast one to 4, so the f0 DAC's input diode went from 72 to 80 units (and its cascode-bias replica from 18 to 20): I_0 = (62 + F0CODE)/80 of I_P, and the nominal dies trim to 26, 42 and 11 at typ, slow and fast again. ``make trim-range JOBS=3`` on the same tree (2026-12-24, 20 samples each, seed 1) read F0CODE 44.45 +- 3.82 (33.0 to 55.9 at +-3 sigma) and QCODE 5.25 +- 0.91 (2.5 to 8.0) at slow, and F0CODE 12.85 +- 2.60 (5.0 to 20.7) and QCODE 7.60 +- 1.10 (4.3 to 10.9) at fast: every code keeps two codes to spare at both ends, and the 40 dies trimmed within 0.66 % in f0 and 3.07 % in Q. ``make thd-mc JOBS=2`` read THD 0.67 to 2.19 % at 20 uA (mean 1.33 %, 7 of 10 samples above 1 %; H2 0.31 to 2.11 %) and 0.78 to 2.50 % at 40 uA, against 0.71 to 2.27 % (6 of 10) on the core before: with 2-unit node-1 cross devices and node-2 shift junctions the spread stayed about where it was. ``make hold-mc JOBS=2`` read worst Q errors of 4.83 to 9.04 % at typ and 8.34 to 17.12 % at slow, where two samples (17.12 and 16.33 %) are past the q_trimmed limit that the nominal die meets (14.46 %), against one sample at 15.02 % before; no fix for the Q's drift with cold was tried in this change. Both are in signoff/pending.

``make sweep JOBS=5`` on the same design (2026-12-24, the working tree committed with section 2.6, 26 minutes beside other runs) read the gains below, each with its change from the small-signal gain; doc/records/sweep_typ.csv holds the run and the datasheet plots it.

==========  ===============  ===============  ===============  ===============
Tone (MHz)  1 uA             10 uA            20 uA            40 uA
==========  ===============  ===============  ===============  ===============
1.80        0.74 (+0.8 %)    0.75 (+2.3 %)    0.76 (+4.1 %)    0.78 (+6.8 %)
1.90        1.19 (+1.2 %)    1.22 (+3.7 %)    1.23 (+4.9 %)    1.22 (+3.4 %)
1.95        1.53 (+1.0 %)    1.55 (+2.3 %)    1.51 (-0.2 %)    1.39 (-8.2 %)
2.00        1.74 (-0.0 %)    1.70 (-2.7 %)    1.59 (-9.1 %)    1.39 (-20.1 %)
2.05        1.60 (-1.2 %)    1.53 (-5.3 %)    1.43 (-11.6 %)   1.27 (-21.7 %)
2.10        1.28 (-1.6 %)    1.25 (-4.4 %)    1.19 (-8.8 %)    1.09 (-16.6 %)
2.20        0.83 (-1.4 %)    0.82 (-2.2 %)    0.81 (-3.8 %)    0.78 (-7.2 %)
==========  ===============  ===============  ===============  ===============

The peak no longer moves down or sharpens: the largest change below f0 at 20 uA is +4.9 % (against +65 %). What remains is a compression at and above f0, 9 % at f0 and 12 % at 2.05 MHz at 20 uA, and 20 to 22 % at 40 uA, while THD stays at 0.66 and 0.70 % (thd and thd_40ua at typ). No row judges the gain at f0 at full scale; the offpeak row sees the side above f0.

``make shares JOBS=2`` on the same design (2026-12-24, the working tree committed with section 2.6) read the table below, the same measure as the table of section 1.24.

==========================================================================  ======  ==========  ==========
Taken out                                                                   Codes   f0 - 5 %    f0 + 5 %
==========================================================================  ======  ==========  ==========
nothing (the design as drawn)                                               26, 7   +4.9 %      -8.8 %
base-collector capacitance of the four class-AB sinks                       23, 7   -6.9 %      -5.6 %
base-collector capacitance of the sinks' cascodes                           26, 7   +4.5 %      -9.0 %
junction capacitances of the output devices                                 23, 8   +0.6 %      -8.1 %
junction capacitances of the cross devices and their shifts                 25, 6   +5.6 %      -8.1 %
junction capacitances of the input devices and their shifts                 26, 7   +5.1 %      -8.6 %
junction capacitances of the splitter                                       26, 7   +4.5 %      -9.0 %
all extracted wiring between an L net and an R net                          26, 7   +6.6 %      -9.4 %
the neutralising capacitors                                                 26, 7   +10.8 %     -11.3 %
base currents of every npn13G2 of the core, splitter and servo (1/1000)     25, 9   +13.2 %     +1.8 %
==========================================================================  ======  ==========  ==========

The fall above f0 is now the base currents' (+1.8 % without them): the bases on a capacitor node draw a loss in the square of the larger half's current, which the bridge's rise had hidden, and the compression at f0 in the sweep is most likely the same loss (the shares table does not measure at f0). The neutralising capacitors take about 6 points off each side, and without the base currents they would overshoot below f0 (+13.2 %). The sinks' base-collector capacitance, now between each node and its still collector, still moves both sides by 3 to 12 points; why it still does was not measured. The cascodes' 4 fF and the wiring between the halves move the result by 2 points at most.


1.26 Bench and tool failures met with the new core
--------------------------------------------------

The first ``signoff run signoff/ifband.toml`` on the new core (2026-12-24) failed the offset row with no value in any of its 40 samples: the offset deck's sanity check derived the node-2 state from y_L as if the node-2 sinks had 128 units, so the state read four times its design and the deck refused to measure. The check now divides by 4 for the 32-unit sinks, and ``signoff sim signoff/ifband.toml offset --corner typ`` then read 3 sigma bounds of 283.5 nA. The first draw of the new rows stopped in the layout script (a VSS emitter with no bus in the node-2 sink rows, which the script took for small rows by their unit count), but klayout -zz printed nothing and ``make layout`` went on to extract the drawing of the run before, which LVS then refused; the script now prints its error, picks the state-array rows by name, and ``make layout`` removes the old drawing first and stops when no new one is written.

1.27 Shares of the base currents in Q's drift and in the compression at f0
--------------------------------------------------------------------------

``make shares SHARES=base SHARES_CORNER=slow JOBS=8`` (benches/shares.py, on the design committed as 51ebdea, 2026-12-24) trims the nominal slow die at 27 C and 3.3 V, reads Q at the trimmed codes at -40 and 85 C (3.3 V), and then sends tones of 20 uA at f0 - 5 %, f0 and f0 + 5 % at the slow corner's own -40 C and 3.0 V, once as drawn and once with each group's base currents cut 1000 times (every group at once also at 70 %). The first run of the study shared one folder among its parallel dies, whose trim sweeps are named by their codes alone, so the dies read each other's sweeps; each die now has a folder of its own, and the table below is from the run after that fix.

==================================================================  ======  ========  ========  ========  ======  =======  ======
Base currents taken out                                             Codes   f0 - 5 %  f0        f0 + 5 %  Q 27 C  Q -40 C  Q 85 C
==================================================================  ======  ========  ========  ========  ======  =======  ======
nothing (the design as drawn)                                       42, 5   +9.3 %    -12.1 %   -12.3 %   10.250  11.444   9.399
every npn13G2 of the core, splitter and servo                       41, 9   +18.8 %   +32.0 %   +2.5 %    10.225  10.215   10.144
every npn13G2 of the core, splitter and servo, at 70 %              42, 7   +10.7 %   -1.6 %    -7.8 %    9.757   10.483   9.182
output devices and node-1 sinks (bases on node 1)                   42, 7   +20.1 %   +5.5 %    -7.4 %    10.212  10.793   9.702
node-2 sinks (bases on node 2)                                      42, 6   +16.0 %   -0.8 %    -8.9 %    10.285  11.138   9.622
cross devices, shifts, input devices and sink cascodes              41, 6   +1.8 %    -11.3 %   -6.6 %    10.126  11.009   9.469
splitter                                                            42, 5   +9.3 %    -12.2 %   -12.4 %   10.251  11.445   9.399
servo sense arrays (bases on node 1)                                42, 6   +8.6 %    -10.5 %   -11.5 %   9.740   10.766   8.991
==================================================================  ======  ========  ========  ========  ======  =======  ======

The base currents carry the whole drift of Q (2.05 from -40 to 85 C as drawn, 0.07 without them). Of that drift the output devices and node-1 sinks carry 47 %, the node-2 sinks 26 %, the cross devices, shifts and sink cascodes 25 % and the servo's sense arrays 13 %; the splitter carries none. The compression at f0 (-12.1 %) is the bases on the capacitor nodes: 17.6 points from node 1 and 11.3 from node 2, against 0.8 from the other core devices, whose base currents are a loss in the other half's current and so close to linear in the current domain. Each group removed also raises the gain below f0, so a cancellation that takes out the compression at f0 moves the side below f0 towards the offpeak row's 15 %.


1.28 The class-AB sinks' knee and the collector headroom at full scale
----------------------------------------------------------------------

The class-AB sinks cannot keep 0.3 V at the fast corner and 85 C (finding 42 of the review of the revised plan), so they are judged by their collector current: a sink's lowest VCE must stay at or above the VCE at which a unit npn13G2 at the sink's current density loses 0.5 % of its forward collector current (the current at the same VBE with VCE = 1 V). benches/sink_knee.sp characterises that knee on one unit, its VBE set for each current from its own sweep at VCE = 1 V, and ``signoff sim signoff/ifband.toml sink_knee --corner typ`` (then slow and fast, one corner a command, because the deck has no supply) read the table below (2026-12-24, the working tree of this section).

==========  ======  ========  ========  ========  ========  ========
Models      Temp    30 nA     100 nA    300 nA    1 uA      2 uA
==========  ======  ========  ========  ========  ========  ========
typ         -40 C   0.1520 V  0.1494 V  0.1484 V  0.1481 V  0.1480 V
typ         27 C    0.1936 V  0.1889 V  0.1870 V  0.1861 V  0.1859 V
typ         85 C    0.2307 V  0.2234 V  0.2201 V  0.2185 V  0.2182 V
slow (wcs)  -40 C   0.1526 V  0.1498 V  0.1487 V  0.1483 V  0.1482 V
slow (wcs)  27 C    0.1951 V  0.1897 V  0.1875 V  0.1865 V  0.1863 V
slow (wcs)  85 C    0.2326 V  0.2246 V  0.2209 V  0.2191 V  0.2186 V
fast (bcs)  -40 C   0.1515 V  0.1491 V  0.1482 V  0.1480 V  0.1480 V
fast (bcs)  27 C    0.1928 V  0.1884 V  0.1866 V  0.1858 V  0.1857 V
fast (bcs)  85 C    0.2294 V  0.2226 V  0.2196 V  0.2181 V  0.2178 V
==========  ======  ========  ========  ========  ========  ========

The knee follows temperature (about 7 Vt) and hardly the model corner, and it rises as the current falls. Most of the 0.5 % is the Early effect (VAF 189 V): at 85 C the current at 0.3 V is already 0.34 % below its value at 1 V. The thd bench now reads each sink's VCE and VBE over the tone, finds the knee at the corner's temperature and that moment's current a unit from a second, small ngspice run of 16 separate units on the corner's models, and prints sink_vce_min_v, sink_knee_v and their difference sink_vce_margin_v (and, over every moment of the tone, sink_least_margin_v); every other npn13G2 group is marked diode-connected or forward-active in one table, and vce_min_v is the lowest VCE of the forward-active ones. ``signoff sim signoff/ifband.toml thd --corner fast --at ipeak=4e-5`` on the design committed as 51ebdea read THD 0.735 %, the node-1 sinks down to 0.135 V and the node-2 sinks to 0.179 V against a knee of 0.219 V (margin -0.084 V), and below 0.3 V among the forward-active groups the servo's sense arrays (0.176 and 0.178 V, whose emitter resistors lift their emitters at the peaks), the output devices (0.251 V on ycL, 0.223 V on ycR, which IOUT's one VBE bounds) and the four sink cascodes (0.25 to 0.26 V); every other group kept 0.50 V or more. The attempts on the sinks' stack are in section 2.7; the figures are printed in CI and listed in signoff/pending.


1.29 The model's current gains and the capacitance between the halves
---------------------------------------------------------------------

The model bench had read its current gains by forcing 35 nA and 0.5 uA into a unit's base, which runs the unit at beta times that current: beta 782 for a state unit at typ instead of 534 at its own 35 nA (finding 34). Each array's gain now comes from a diode-connected unit fed that array's own current a unit, its base current read through a 0 V source, with the currents from the bias run's If1 to If4: at typ 535 for the output devices and node-1 sinks (128 units at X1), 599 for the node-2 sinks (32 units at X2), 446 for the servo's sense arrays (at y/4), 700 and 657 for the node-1 and node-2 cross devices. In the node equations each node's loss is the sum of its arrays' terms, the sense arrays follow their emitter resistor's law, and each cross device takes its base current from its shift junction's current, which is returned on the other node; that last term alone raised the model's Q by about 3 % and was the largest that it had missed. A parameter for a cancelled share of the node-1 base currents is in the model and its self-checking bench, at zero.

The core run drives each node pair in phase as well as in antiphase, so each pair has its own common-mode and differential capacitance, and it reads the differential loss and the coupling between the pairs that the model's own terms do not explain, at the model's own f0; those two measured terms enter the model as parameters. The difference of the common-mode and differential capacitance is -166 fF on node 2 and +8.5 fF on node 1, where the neutralising capacitors (+0.59 pF) take out the sinks' -0.52 pF: each sink's base-collector current flows into its held collector node and the cascode passes it on to the other half's node, so the sinks bridge the halves through their cascodes, which is why their base-collector capacitance still moved both sides in the shares of section 1.25. ``signoff sim signoff/ifband.toml model --corner typ`` (then slow and fast) read the figures below.

======  ===========  ================  ========  =======  ============  ========  ==========================
Corner  model f0     transistors' f0   f0 error  model Q  transistors'  Q error   Q of the model's own terms
======  ===========  ================  ========  =======  ============  ========  ==========================
typ     2.0107 MHz   2.0078 MHz        0.15 %    9.977    9.964         0.13 %    9.83 (-1.4 %)
slow    1.7066 MHz   1.7037 MHz        0.17 %    9.968    9.950         0.18 %    9.82 (-1.3 %)
fast    2.4048 MHz   2.4027 MHz        0.09 %    10.101   10.095        0.06 %    10.21 (+1.2 %)
======  ===========  ================  ========  =======  ============  ========  ==========================

The project row model_q holds the model's Q within 3 % of the transistors' at every corner. Its last column says how much the measured loss and coupling carry, so the row compares the core's block run with the whole filter as much as it tests the model's equations. The model still leaves out the cross devices' transconductances as the core reads them (0.4 and 0.1 % off, which is all of the remaining f0 error), beta's fall at the node-1 sinks' low VCE (503 at 0.25 V against 535 diode-connected, about 0.3 % of Q), the input devices' base currents (about 0.2 %) and the cascodes' alpha (below 0.1 % of f0). The planted core fault still fails model_f0 (6.5 % on a copy of the extracted netlist); a Q row would not catch it (0.8 %), because the measured loss takes up its change.


Failure met on the way. The sense arrays' law was first written twice, in the model and in its self-checking bench; moved to model/ifband_sense.svh, which both include, it stopped ``make model`` with a syntax error, because Icarus does not search the including file's folder. The Makefile and benches/model_sim.py now give ``-I model``. A ``make model-records`` that was running at that moment compiled the half-edited model and stopped; it was run again whole (section 1.21).

1.30 Dynamic range from a tone at full scale
--------------------------------------------

The gain at f0 compresses at 20 uA, so the noise bench's signal is now the output of a 20 uA tone at 2.000 MHz (benches/sweep.py's tone_gain: 20 us of settling, 20 whole cycles), after the same production trim and at the row's condition, run before the .noise sweep; the small-signal figure at the same frequency is printed beside it as dr_small_signal_db. ``signoff sim signoff/ifband.toml noise --corner slow --at temp=-40`` and ``--at temp=85`` on the design committed as 51ebdea read dr_db 62.04 and 59.04 dB (63.16 and 60.95 dB from the small-signal gain): the tone's gain was 12.1 % below the .ac gain at -40 C and 19.7 % at 85 C. The binding row (56 dB) is met; the stretch row (62 dB) is met at -40 C by 0.04 dB and missed at 85 C. The transient adds about 2 minutes of CPU a run.

1.31 The npn13G2 collectors at power-up
---------------------------------------

Fault. While VDD rose from zero, the cross and input devices of both halves (collectors on cxL and cxR) and the splitter's u_R device saw far more VCE than the 1.2 V of the specification. VCNH came up with the PTAT at about 1.5 V of supply and followed VDD, and those collectors stood one cascode VGS below it, while their emitters, the state nodes, stayed near 0 V until the f0 DAC's sources ran (near 2.8 V of supply at typ, the end of the ramp at slow) and the 10 pF capacitors had charged. No bench read a VCE while the supply rose: the thd bench reads vce_max over a tone from an operating point, and the startup bench holds the PTAT and the f0 DAC alone.

Bench. benches/powerup.py (project row powerup_vce, at most 1.2 V at every corner) starts the whole macro with every node at 0 V, at codes 26 and 7 with the code pins rising with the supply through 1 kOhm, IIN without signal and IOUT into the next stage's input, and ramps VDD linearly to the corner's supply in 10 us and in 1 us, each run lasting 20 us past the ramp; it reads the VCE of every npn13G2 group of the thd bench from the start of the ramp, and prints no figure unless the PTAT's dVBE is within 10 % and every state node above 0.3 V at the end. On the circuit of commit 5750d54 (``signoff sim signoff/ifband.toml powerup --corner typ``) it read 1.686 V with the 10 us ramp and 1.754 V with the 1 us ramp, in the node-2 cross devices, with some group above 1.2 V for 3.9 and 5.0 us.

Attempts, each on the working tree with ``signoff sim signoff/ifband.toml powerup`` at the corners named:

- A hold of VCNH near 0.9 V by an sg13_hv_pmos from VCNH to VSS, whose gate a node in the servo released once copies of the sense mirrors' currents (node 1 of both halves) exceeded a sink from the servo's bias. The state nodes never came up: with the collectors held at 0.3 to 0.5 V the cross devices saturated and could not supply the nodes against their return sinks, the nodes rose to 0.45 V and fell back towards 0.2 V, the sense currents never reached the release, and the macro stayed there.
- The same hold with an sg13_hv_nmos diode in series, near 1.9 V: the state nodes came up and the hold released at about 12.5 us of the 10 us ramp at typ, but while held the collectors stood 1.13 V above the emitters at 0 V. The cross devices need their collectors within about 0.3 V of the shifted bases (about 0.95 V) to charge the nodes, so a hold at a fixed level has about 0.2 V of room at typ and none left over the corners. Not kept.
- Kept: VCNH stands on the state nodes. Its stack in ifband_ptat (XMN3 on XQH1 and XQH2) now has its foot on a port VST, which four sg13_hv_pmos followers in ifband_servo, one on each capacitor node with their sources tied, hold one VSG above the lowest node; XQH1 and XQH2 keep VST at two VBE where the servo is absent. The collectors on cxL, cxR and the splitter's sc then stand a cascode VGS below a level that rises with their emitters. With the stack's 340 um rppd left in, it read 1.129 and 1.158 V at typ, 1.111 and 1.126 V at fast, and 1.239 V at slow in the splitter's u_R device, whose emitter waits for the late DAC. Without that resistor (0.19 V) and with the followers widened from 2 to 8 um it read 0.927 and 0.925 V at typ, 1.095 and 1.094 V at slow (the splitter's u_R device, 13 us into the 10 us ramp's run) and 0.831 and 0.842 V at fast, never above 1.2 V.

The price is collector headroom at rest: VCNH is 2.24 V at typ and 1.94 V at fast (an operating point of the macro at codes 26 and 7) against about 2.59 V before, and the cross and input devices' VCE at rest is 0.66 to 0.69 V at typ, 0.75 to 0.78 V at slow and 0.56 to 0.61 V at fast (0.88 to 0.92 V at typ before), with the collector within 10 mV of the shifted base at typ and fast. The followers carry 91 % of the stack's current at typ and 94 % at fast, XQH1 and XQH2 the rest. With a 40 uA tone at typ VCNH moves 58 mV peak to peak, against 74 mV on the old stack, which the collectors' swing reached through the cascodes' gates. Runs of the other benches on the working tree (``signoff sim`` at the corner named): thd 0.653 % at typ and 0.696 % at fast at 20 uA, 0.681 and 0.713 % at 40 uA, vce_max 0.722 and 0.646 V; q_trimmed 14.44 % at slow; offpeak_gain 11.89 % at slow; servo_pm 82.0 deg at typ; model_f0 and model_q 0.28 % at typ; startup 0 us at every corner, the startup deck now loading VST with the servo, its state inputs at 0 V; the planted start-up fault still fails the startup row at every corner (no value at slow, and 'timestep too small' in the 1 ms ramp at typ and fast). In the clean-clone run of ``.ci/run`` on commit a15d537 (section 1.12) powerup_vce read 0.927 and 0.925 V at typ, 1.095 and 1.094 V at slow and 0.831 and 0.842 V at fast (10 us and 1 us ramps), no group ever above 1.2 V, and every other row was met; vce_max over the 20 uA tone read 0.805 V at slow (0.72 and 0.65 V at typ and fast), q_trimmed 14.44 % at slow, offset's 3 sigma bounds -190 and +226 nA, and thd_40ua 0.71 % at fast.

The offpeak bench's tone at f0 moved to the thd bench, whose tone is the same 2.000 MHz after the same trim at the row's condition: it now prints the small-signal gain there and centre_change_pct, and the offpeak bench runs the two tones 5 % either side of f0, which buys back the power-up bench's CPU time (section 1.12). make shares still takes all three tones.

2 Attempts at missed limits
===========================

The first cut missed the rows offset, thd, f0_trimmed and q_trimmed (sections 1.8 to 1.10). The attempts below were made in this order, each measured by the command given.

2.1 thd
-------

Attempt 1. The lag of the shifted bases was brought into budget (section 1.14), with If3 and If4 back near the design relations and the servo of section 1.16 in. ``signoff sim signoff/ifband.toml thd --corner typ`` read THD 8.05 % at 20 uA (H2 7.88 %, H3 0.59 %) with an in-band gain of 1.03, so the output path still dominated, although the core alone was at 0.40 %.

Attempt 2. The output path of section 1.17 was added. The same command read 0.74 % (H2 0.49 %, H3 0.42 %) with a gain of 2.15, and the clean-clone run of ``make test`` (commit c9554ed) read 0.74 % at slow and 0.80 % at fast, so the row is met. The stretch row at 40 uA read 0.86, 0.80 and 0.96 %. At the ss_bcs crossing the row is still missed (section 1.18), and no attempt has been made there yet.

2.2 offset
----------

Attempt 1. The DC servo of section 1.16. On 40 samples with seed 1 the 3-sigma bounds went from -531.7 and +592.4 nA (first cut, no servo) to -262.4 and +296.3 nA with the new core, and the clean-clone run of ``make test`` (commit c9554ed) read -313.4 and +339.1 nA on its own draw. The row is met.

2.3 f0_trimmed and q_trimmed
----------------------------

Attempt 1. The output path of section 1.17 keeps the y_L cascode saturated at 3.0 V. The clean-clone run of ``make test`` (commit c9554ed) then held f0 within 0.67, 1.20 and 0.69 % and Q within 6.60, 11.71 and 4.66 % at typ, slow and fast (trimmed at 27 C and 3.3 V to F0CODE 26, 43 and 11). Both rows are met on the schematic. On the extracted core (section 1.19, ``make layout`` and ``make signoff`` on the tree that draws it) the hold bench read 0.69, 1.13 and 0.42 % and 6.76, 12.35 and 4.54 %, trimmed to F0CODE 37, 55 and 21.

2.4 The drawn core: sum_phi and thd on the extracted netlist
------------------------------------------------------------

The drawn core's row sum_phi and the thd row were each missed by one draw and met by a later one; section 1.19 gives the five draws with their commands. sum_phi was missed by draw 1 (0.0172 rad) and draw 4 (0.0152 rad) and met by draws 2 (0.0119 rad) and 5 (0.0123 rad, the committed layout). thd was missed by draw 2 (1.04 % at typ) and met by draw 4 (0.74 to 0.78 %) and draw 5 (0.76, 0.77 and 0.80 % at typ, slow and fast in ``make signoff``).

2.5 thd at the ss_bcs crossing
------------------------------

Attempt 1. The thd bench trims at 27 C and 3.3 V on the crossing's process and measures at -40 C and 3.0 V, and the DAC laws are those of section 1.22. ``make crossings BENCHES=thd CROSSINGS=ss_bcs JOBS=1`` on the design committed as b695a39 read THD 1.06 % at 20 uA (H2 0.79 %, H3 0.47 %) against 1.32 % before, so the row is still missed. The in-band gain at 20 uA was 3.90 against 2.10 at typ, so the output swung 78 uA.

Attempt 2. The splitter copies u_R through a PMOS mirror (XMpd, XMpo, 8 by 4 um) whose gate capacitance slows it at the low end of the class-AB swing, which would turn the input's common mode into H2. Both devices were cut to 2 by 1 um at the same W/L. ``signoff sim benches/crossings.toml thd --corner ss_bcs --at ipeak=2e-5`` on a scratch copy of commit 3886cde with that change read THD 1.61 % (H2 1.23 %, H3 0.84 %, gain 3.92), worse, and at typ 0.79 % (H2 0.44 %) against 0.76 %. The short devices' lower output resistance leaves the copy's ratio moving with its drain, which outweighs the faster gate.

Attempt 3. The same mirror at 16 by 8 um (two fingers), for more output resistance at the same W/L, read 1.29 % at ss_bcs (H2 0.99 %, H3 0.67 %, gain 3.53) with the same command: better than attempt 2, worse than the design's 8 by 4 um. The splitter's mirror is therefore not the lever, and the committed design keeps 8 by 4 um.

The row stayed missed at ss_bcs with its best figure 1.06 % (attempt 1). The three runs moved THD with the large-signal gain at 20 uA (3.53 to 3.92, against a trimmed small-signal peak near 2.1), which is the peak moving with the signal of finding 29 of the review of the drawn core, strongest at ss_bcs where the junctions are largest.

Rerun with the core of section 1.25. ``make crossings BENCHES=thd CROSSINGS=ss_bcs JOBS=1`` on the working tree committed with section 2.6 (2026-12-24) read THD 0.69 % at 20 uA (H2 0.30 %, H3 0.49 %, highest VCE 0.99 V): the row is met at ss_bcs. ``make crossings JOBS=2`` on the same tree then ran all four crossings and met every row: startup 0 us at each, function 21.38 dB (ff_wcs) to 24.19 dB (slow_3v6), THD at 20 uA 0.71 % (fast_3v0), 0.58 % (slow_3v6), 0.57 % (ff_wcs) and 0.69 % (ss_bcs), highest VCE 1.02 V.


2.6 offpeak_gain
----------------

The project row offpeak_gain (signoff/ifband.toml) takes benches/offpeak.py: the production trim at 27 C and 3.3 V on the corner's process, then the corner's own supply and temperature, one .ac sweep, and tones of 20 uA at 1.90 and 2.10 MHz (f0 - 5 % and f0 + 5 %), two transients in one session; it prints the larger change of the two gains from the small-signal gain at the same frequency, at most 15 %, with 10 % as the aim. The trim's own sweeps are taken at 27 C and 3.3 V, so at slow and fast they would add the drift of f0 with temperature to the ratio; the bench's one .ac sweep at the corner's condition keeps both gains at one condition. Before any change the design read +65.5 % and -10.5 % at typ (section 1.23). The attempts below are in the order they were made; the figures of attempts 1 and 2 come from scratch runs of the same measure (the method of benches/shares.py, section 1.24) on the extracted netlists, the others from the bench. The THD figures of attempts 1 and 2 are of the same runs at 2.00 MHz (20 cycles, 5 harmonics), where the design before read 0.75 %.

Attempt 1: node-2 sinks of 32 units with the loops' counts re-derived, and the capacitor array a net a row (section 1.25), drawn and extracted. typ +24.7 % and -11.4 %, slow (-40 C, 3.0 V) +37.3 % and -14.7 %. THD at f0 rose to 0.96 % at typ and 0.91 % at slow, close to the thd row's 1 %.

Attempt 2: attempt 1 with bootstrapped cascodes on the node-1 sinks only, added to its extracted netlist with ideal 1 uA sources (not drawn). With 2-unit cascodes typ +14.3 % and -12.2 %, slow +21.9 % and -14.6 %, fast +10.7 % and -8.4 %, and THD at f0 0.54, 0.48 and 0.60 %; with 8-unit cascodes typ +16.0 % and -12.0 %. The same cascodes on the design before attempt 1 left +44.4 % at typ, and on both nodes of that design +23.1 %, so the node-2 units and the array count as well.

Attempt 3: bootstrapped cascodes on the sinks of both nodes, drawn with the followers and their DAC sources. ``signoff sim signoff/ifband.toml offpeak --corner typ,slow,fast`` read 11.16, 18.59 and 8.76 % (typ +10.88 and -11.16 %, slow +18.59 and -16.32 %, fast +8.48 and -8.76 %), and ``signoff sim signoff/ifband.toml thd --corner typ --at ipeak=2e-5`` 0.60 %. The row was missed at slow on both sides.

Attempt 4: attempt 3 with the neutralising capacitors of section 1.25. On attempt 3's extracted netlist with the capacitors added, 0.1, 0.15 and 0.2 pF read at slow +14.1 and -15.1 %, +12.1 and -14.5 %, +9.7 and -11.6 %, and 0.15 and 0.2 pF at typ +6.3 and -9.3 %, +4.9 and -8.7 %; 0.2 pF was drawn. On attempt 1 without the cascodes the capacitors alone had reached +9.8 and -5.8 % at typ with 0.35 pF, but THD at f0 rose to 1.03 % (1.01 % with 0.25 pF, 1.08 % with 0.5 pF), so they were not used alone. ``signoff run signoff/ifband.toml`` on the drawn design (2026-12-24, the working tree committed with this section) read offpeak_gain 8.79, 12.33 and 5.85 % at typ, slow and fast (typ +4.92 and -8.79 %, slow +9.28 and -12.33 %, fast +3.14 and -5.85 %), and THD 0.66, 0.59 and 0.70 % at 20 uA. The row is met at every corner; the aim of 10 % is missed at slow, on the side above f0, where the base currents' fall of section 1.24 remains. The clean-clone run of ``.ci/run`` on commit 6b441cd, which carries this design, read the same three figures and ended SIGNOFF PASS in both configurations, with both planted filter faults and the layout fault caught.


2.7 The base currents and the sinks' stack
------------------------------------------

The aims are the compression of the gain at f0 at 20 uA within 5 %, q_trimmed within 12 % at every corner, the sinks above their knee and every other forward-active npn13G2 at 0.3 V or more over a 40 uA tone (sections 1.27 and 1.28). The attempts below are in the order made; each was simulated on scratch netlists (a copy of spice/ and of the extracted core given to the configuration with ``-D schematics=`` and ``-D extracted=``), none of which is kept.

Attempt 1: the node-1 sinks' npn13G2 cascodes replaced by sg13_lv_nmos of 20 by 0.3 um (four fingers, about 7 fF of gate-drain capacitance across the halves) with the gate on the sink's own base node, the node-2 sinks as drawn. The MOS cascode fits below the node where two npn13G2 cannot: at fast, 85 C and 40 uA (``thd --corner fast --at ipeak=4e-5``) the node-1 sinks kept 0.238 V against their knee of 0.219 V (margin +0.019 V) and the cascode 0.156 V of VDS, THD 0.59 %, while the node-2 sinks on their npn13G2 cascodes read 0.180 V (margin -0.053 V). But the hold bench at slow read q_trimmed 11.45 % (Q 10.77 at -40 C to 8.86 at 85 C, trimmed to 9.70), the drift hardly smaller than as drawn, and offpeak at slow +17.0, -13.4 and -15.7 % at f0 - 5 %, f0 and f0 + 5 %, past the 15 % of offpeak_gain. A gate on the node moves the sink's collector by (n - 1) Vt ln X, and the sink's base-collector capacitance sees n Vt ln X instead of Vt ln X; the cascode passes both currents to the other half's node, so the bridge that the bootstrapped cascodes and neutralising capacitors had balanced grew again. The same netlist with the neutralising capacitors at 0.32 pF (14.6 um cap_cmim, for the larger bridge) read offpeak at slow +12.4, -12.9 and -14.0 %, within the row again but no better than as drawn, and the compression at f0 unchanged.

Attempt 2: attempt 1 on the node-2 sinks too. Hold at slow read q_trimmed 13.26 % (Q 11.32 at -40 C to 9.20 at 85 C), and offpeak at slow +26.0, -13.4 and -18.3 %: worse on both sides. The MOS cascodes are not kept: they would need a neutralisation of the larger bridge, and with them no device of the sink stack has a base current that follows the state, which attempt 3 could otherwise have used.

Attempt 3: a cancellation of the base currents that follows the state, outside the drawn core. On each node a replica npn13G2 array at the node's own current density (32 units on node 1; 16, then 4 and 8 on node 2) is cascoded by a helper array whose base current is taken from the source of an sg13_lv_pmos follower; the follower's drain current (its bias less the helper's base current) is mirrored by sg13_lv_nmos with gain k (3 or 4) against a PMOS source of k times the bias into the node, so that the node receives k times the helper's base current less the replica's own. The block was tried inside a copy of ifband_servo, biased from the servo's I_0/10 reference, with the hold and offpeak benches at slow on the configuration with ``-D schematics=``.

- First try: a bias of 0.43 uA and plain 2 by 4 um mirrors left 0.30 uA of DC on each node 1 (18 % of the 1.7 uA standing current, from the mirror's input at 0.33 V against its output at the node's 0.70 V), and the whole filter's operating point at slow had not converged after 15 minutes, so the runs were stopped.
- A bias of about 0.10 uA (four sg13_hv_pmos of 2 by 20 um in series) and self-cascoded mirrors (0.5 by 4 um under 8 by 0.5 um) brought the DC error to -3.7 to -9.1 nA a node at typ, slow and fast (the node held by a diode-connected array fed 4.5 uA; the intended current is +2 to +6 nA); mismatch was not simulated, and with 2 um2 devices it would be far larger.
- With the follower's gate on the node (k = 4, then 3) the hold bench at slow read q_trimmed 17.54 % with QCODE run out at 15, then 10.98 % (Q 11.09 at -40 C to 9.17 at 85 C), and the offpeak bench ran past its 30 minutes: the first tone of the k = 4 block read +77.9 % at f0 - 5 %. With the follower's gate on a fixed reference and 4, then 2 helper units, the hold bench read 11.04 % (Q 11.10 to 9.37) and 8.96 % (Q 10.72 to 9.11, against 11.44 to 9.40 as drawn); the offpeak bench was not run on these.

The cause is the frequency: at about 35 nA a unit f0 lies far above the units' f_beta (about 50 kHz), so the helper's base current at 2 MHz is mostly the charging of its junctions, not Ic/beta, and the mirror carries it k times, late, into the node as a negative conductance. An ac deck of the block alone at slow read its real admittance at node 1 as -0.18 to -0.36 uS at 1 kHz (a fifth to a third of the node's own base loss, +0.83 to +1.22 uS, following beta as intended) but -8.9 to -7.9 uS at 2 MHz with the follower on the node, and -0.10 to +0.20 uS with the fixed gate and 2 helper units, where the replica keeps little VCE at full swing. The helper's count and speed only move the zero crossing, so this block is not kept either: a cancellation taken from a base current must keep that device's junction charging out of the current it passes on, and these runs found no way to. The generator and decks of these runs were scratch files and are not kept.
