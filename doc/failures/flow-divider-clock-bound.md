# Divider outputs short of time at the slow library corner

The first run of `flow/run.sh` bounded div2 at 2.0 ns (500 MHz) at both library corners and gave div_rstb and div4_rstb an output delay of 20 % of their clock's period. It routed with no violation, but the slow corner (sg13g2_stdcell_slow_1p08V_125C, 5 % derate) read -0.395 ns of setup slack on div4_rstb and -0.114 ns from slip_request to slip_stage[0]. The fast corner met every check. Both paths start on a falling div2 edge and must arrive within half a div2 period. The div2 tree inside the block takes 0.3 ns at the slow corner and the div4 tree 0.55 ns, so 1.0 ns was not enough there.

A fixed 500 MHz bound times the slow logic against a ring that only the fast corner reaches. div2 is half the ring, and the ring sits on the same die as the logic, so its fastest band at each corner bounds div2 there (813 MHz at fast and 507 MHz at slow in the vco bench). The constraint file now sets div2 to 2.2 ns at fast and 3.5 ns at slow, each some 12 % above that band, and div4 to twice that. The slow library's 1.08 V lies below the 1.14 V of the slow corner at which the ring was measured, so the bound errs on the safe side. The flow itself loads both corners in one session and uses the fast bound for both. The outputs into the divider keep a fixed 0.4 ns for the stages' reset setup and the wire, whatever the period, since that need does not scale with the clock.

With these bounds the flow bench on commit 60fd556 (`signoff sim signoff/torpor_clock.toml flow --corner typical -j 1`) read 0.331 ns of setup slack and 0.201 ns of hold slack at slow, and 0.210 and 0.052 ns at fast, with no routing violation.
