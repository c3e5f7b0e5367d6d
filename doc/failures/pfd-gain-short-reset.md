# PFD gain error with a short reset

Once the reset path was shortened, the PFD bench at typical (schematic) gave a net up-minus-dn time of 253 ps for a 200 ps phase error with a 268 ps reset, and still 214 ps with separate reset taps and a 331 ps reset. The later flip-flop was cleared while its own output path was still settling, so its pulse came out shorter than the earlier one. Three effects added up: the slow tail of the slave pull-down, kickback from the reset gate onto the node it read, and the Miller charge of the large output inverter, which held the node ahead of it about 50 mV below the rail for 200 ps at slow. Larger output stages made it worse (12.8 ps of error at slow), and a stronger driver of that node cured it. The slave pull-down is now 3 um, the reset gate reads its own taps, and each output pair hangs off a 1.6/3.2 um isolating inverter. The error is now at most 5.4 ps at typical, slow and fast.
