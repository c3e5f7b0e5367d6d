# Wake check searches at 2.3 % in one clock phase

With the band tables taken from the vco bench on the product's oscillator (each point fed by its own bias_gen, settled window), the logic bench's wake case at +2.3 % started a band search at one of its 20 clock phases, with a wake count of 263 (model, typical bands). With the earlier tables it searched at none. The case locks, waits 1 us, enters standby for 1 us and wakes with the ring 2.3 % fast, so a count of 261.9 is expected and a search needs 263. The rule is impossible below 2.34 % only if the ring runs at exactly 16 times the reference when standby starts. One microsecond after lock detect the model's loop is still settling by a few hundredths of a percent, and with the new table's gain that was enough at one phase. No fix has been made. A wake check that searches at 7 or more counts leaves 0.04 % for that settling, so either lock detect must wait for the frequency to settle or the limit moves to 8 with the window lengthened to keep 3.0 % certain. The case stays in the bench as a listed miss, and the wake cases that must search have their own row, which is met.

The same tables moved two sweep cases. On the fast corner's bands, 20.0 to 21.1 MHz still ends in cal_fail (20.0 to 22.4 MHz with the earlier tables). On the slow corner's bands the sweep now locks everywhere but five of the model's compliance assertions fire during acquisition, so that case is listed as a miss too.
