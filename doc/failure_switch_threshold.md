# Standard-threshold switches open at ss_cold

With the memory gate and the bus at 0.9 to 1.0 V and VDD at 1.7 V, a standard nfet_01v8 switch
measured over 1 MOhm at ss_cold, and the standard pfet_01v8 does not conduct below about 1.1 V.
Every switch in si_cell is therefore an lvt transmission gate (nfet_01v8_lvt and
pfet_01v8_lvt), which stays below 10 kOhm over the bus range at ss_cold.
