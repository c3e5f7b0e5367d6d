# First PFD pulse over 5 ns at 20 and 25 MHz

The logic bench's release-phase case (model, typical bands) wakes the locked loop 20 times with the ring's start moved over one div4 period, and records the first PFD pulse after pfd_rst falls. The worst pulses are 6.59 ns at 20 MHz, 5.05 ns at 25 MHz and 4.51 ns at 30 MHz, against 5 ns. divider_release finds the reference's rising edge between two div4 edges of either polarity and releases div_rstb so that fb lands on the div4 rising edge nearest that reference edge, two reference periods later. The fb edge can only fall on a div4 rising edge, so the error is up to half a div4 period (6.25 ns at 20 MHz, 5 ns at 25 MHz, 4.17 ns at 30 MHz) plus the ring's frequency error over the two periods. No fix has been made. A finer tap of the divider (the first stage's output) in the logic would halve the bound. The case stays in the bench as a listed miss at 20 and 25 MHz.
