# No band reaches 480 MHz at slow and cold

The vco bench at ss, -40 C and 1.14 V with the slow corner's passives (`make crossings`, schematic) gave bands from 100.47 to 419.98 MHz, so the band_high row missed by 60 MHz. Band 0 ran at 419.98 MHz at vdd/2 - 0.225 V and at 431.77 MHz at the 0.25 V compliance end, and every band kept running at every control point (no dead point). At the same crossing the bias bench gave 17.02 uA of ibias_vco.

The cause is the one found in the design review (finding D12). ibias_vco still rises with temperature, so the ring is slowest cold, and the slow corner (ss, 125 C) does not bound the top band. The repair is the same change as the band hold over temperature needs: a temperature-compensated ring current or a band bank planned over the whole temperature range. No fix has been made. The case stays in the crossings' configuration as a miss and is listed as pending.

Fixed by the temperature-compensated ring current (note "The ring over the whole temperature range"): the same crossing now gives a top band of 517.51 MHz, and the drift bench's row band_cover_ends holds the slow, cold end in CI.
