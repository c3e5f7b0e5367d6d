# PFD reset width set by a slow flip-flop

The first PFD drew each flip-flop's slave as a NOR with the reset, so the set edge of q rose through two series PMOS, and the reset path was a NAND, three inverters of 0.35 um length, a NOR and an inverter. The PFD bench at typical (schematic) gave up and dn pulses of 766 ps for coincident edges, and still 374 ps with a single minimum inverter in the chain. Clock to q alone took 178 ps, and the reset path had to cross two gates of each polarity. The slave is now a NAND with the internal rstb, so the set edge goes through an NMOS stack and one active-low reset line serves all four latches. The reset path from set to clear is five gates with no extra delay stage.
