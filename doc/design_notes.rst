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

1.13 Start-up from zero
-----------------------

In the same CI run signoff noted that an operating point of the startup deck converged only through ngspice's transient fallback (at slow, after gmin and source stepping failed). The deck's transients began with an operating point at a supply of 0 V, where every device is off and the solution is not unique. Both ramps now start with every node at zero (``uic``), which is the state at power-up, and no operating point is solved. ``signoff sim signoff/ifband.toml startup --corner typ,slow,fast`` then read 0 us at each corner in about 5 s of CPU each, and the planted start-up fault still gave no value at typ and slow. At fast (85 C) the cell without its start-up device started by itself within the 10 us ramp, so that corner alone does not catch the fault.

2 Attempts at missed limits
===========================

The rows offset, thd, f0_trimmed and q_trimmed were measured and missed in this cut (sections 1.8 to 1.10). No attempt at any of them has been made yet, so none is recorded here. Each is listed in signoff/pending with its figure and cause.
