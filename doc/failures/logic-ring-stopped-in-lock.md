# The ring-stopped check fires in lock

With the band tables of the temperature-compensated ring (make cases from the vco bench, schematic), the logic bench's case jump_20mhz_plus_10 failed with "lock lost within 5 us". After the reference jumped from 20 MHz to 22 MHz, the loop locked within 2.5 us in band 4 at vctrl = 0.456 V and stayed there with the ring at 352.00 MHz, but the lock flag fell every 3 to 5 us. A copy of the bench with monitors (scratch run, model) showed ring_stopped rising each time, with no wide PFD pulse.

## Cause

ring_stopped watches a div4 count bit through a synchroniser on ref_clk and fires when it has not changed for eight reference periods. The bit was bit 2. div4 is a quarter of the ring, so at lock bit 2 changed once every reference period, with its edges on the reference's own edges. A bit that changes at the sampling rate, in step with the sampling edges, can be read as still. The same lock point with the band tables before this change had locked at another vctrl and had not shown it.

## Fix

ring_stopped now watches bit 3, which changes every two reference periods at lock. A stopped ring still leaves it still, and the eight-period limit is unchanged. The price is margin: a ring running slower than a quarter of its target now reads as stopped, where bit 2 allowed an eighth. In acquisition and lock the ring is in its searched band, within a few per cent of the target. The logic bench then passed every case, and the flow bench passed on the changed logic in the clean-clone CI run of commit 730dbd3 ("torpor_ctrl through the stock OpenROAD flow", section 4).
