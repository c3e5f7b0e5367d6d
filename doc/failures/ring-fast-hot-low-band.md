# No band reaches 320 MHz at fast and 125 C

The model bench's run at the fast corner with the relock rows' 125 C (ff, 1.26 V, schematic) found the slowest band, band 7, running from 676 MHz at 0.25 V to 424 MHz at vdd - 0.25 V, and band 6 from 726 to 455 MHz. No band then holds 320 MHz anywhere in the pump's compliance range, so a 20 MHz reference cannot lock and the relock rows cannot be met there. The cause is the one recorded for the band hold over temperature: ibias_vco from the beta-multiplier core is nearly PTAT, so the ring runs faster hot. It needs a temperature-compensated ibias_vco. Until a band holds 320 MHz there, the bench lists that case as a miss.
