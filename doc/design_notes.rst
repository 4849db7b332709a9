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

2 Attempts at missed limits
===========================

No row of the specification has been measured on the whole filter yet, so no attempt is recorded.
