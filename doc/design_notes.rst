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

The 1 ms supply ramp at -40 C stopped with 'timestep too small' at the thermal node of the npn13G2 diodes in the VCNH and VCNL stacks, which carry about 1 uA. These three diodes run with selft=0, because at that current their self-heating is in the millikelvin range. The 8 and 64 units of the dVBE cell keep the kit's self-heating.

1.6 Results of the first cut
----------------------------

The tone bench (trim, then tones of 10 uA at 2.0 and 1.0 MHz) met the function row at every corner in ``signoff sim signoff/ifband.toml tone --corner CORNER``: 21.73 dB at typ, 23.52 dB at slow and 25.18 dB at fast. The trim ended on F0CODE 24, 44 and 9, which leaves 19 codes of margin at the slow end and 9 at the fast end before mismatch. The startup deck read 0 us at each corner, and the planted fault that cuts the start-up device was caught by the startup row in ``signoff run signoff/ifband.toml --only faults`` (1123 s). A whole-filter transient of 30 us took about 14 minutes at typ, far longer than the plan's 4 to 6 minutes, which the remaining transient benches (thd, offset, idle) must allow for.

2 Attempts at missed limits
===========================

No row of the specification has been missed after a measurement yet, so no attempt is recorded.
