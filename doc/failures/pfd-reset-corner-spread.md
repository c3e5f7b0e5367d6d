# PFD reset width spread over corners

With a reset path of gates only, the PFD bench (schematic) gave a coincident-edge pulse of 246 ps at typical, 346 ps at slow and 179 ps at fast, a spread of 1.93 to 1 against the 1.75 to 1 that 200 to 350 ps allows. Shortening the gates did not help, because the net up-minus-dn time at slow then drifted past 10 ps (12.4 ps for a 200 ps error with a 306 ps reset). The reset gate is now an AOI21 that also takes rst, and it drives the latches through a 3.1 k rppd, whose share of the delay hardly moves over corners. The pulse is now 268 ps at typical, 341 ps at slow and 216 ps at fast.
