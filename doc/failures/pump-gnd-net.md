# Pump sink steering gate named gnd

The first locked transient of the pump bench (typical, schematic) gave a phase offset of -200 ps, with the sink drawing about 40 uA from vctrl during every reset pulse while the source delivered almost nothing. The gate line of the sink's dump switch had been named gnd, and ngspice maps a node called gnd to ground even inside a subcircuit, so the dump switch never turned on and the sink collapsed its drain between pulses. The static currents looked right because the up-held case never uses that switch. The four steering gate lines are now gctrl_p, gdump_p, gctrl_n and gdump_n, and the offset fell to 0.34 ps.
