# First fb edge after release varies by one div4 period

The loop bench's release run (typical, schematic, every block on transistors) put the first fb rising edge 28.0 ns after div_rstb rose, against one reference period of 33.3 ns. The divider bench gives 12.4 to 16.2 clk periods from the release to the first fb edge at the three corners. Stages 1 and 2 keep running while div_rstb is low, so the last two stages start on whichever div4 edge follows the release, and the phase of div4 at that moment is free. The first PFD comparison after a search or a wake can therefore be off by up to 8.3 ns at 480 MHz, not the few hundred picoseconds that a release on a reference edge suggests. The transistor run of the loop bench now places the reference from the measured first fb edge. The logic must release div_rstb from the div4 domain, on a div4 edge that follows the synchronised reference edge, and the release-phase sweep of the model must show the first PFD pulse under 5 ns.
