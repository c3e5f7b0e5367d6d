# Ring stops at slow and cold at the fast end of the window

The drift bench at the slow process (schematic) found no clk_out edge in band 0 with vctrl at vdd/2 - 0.225 V, at -40 C and 1.14 V, once the vco_bias input switch had been widened and bias_gen's mirror no longer ran in triode. The vco bench at the three sign-off corners does not reach this crossing, because its slow corner is hot. The tail current at the top of the window, with the bias current no longer starved, leaves the stage without headroom at ss and -40 C. No fix has been made. The case stands in the drift bench, whose row is listed as pending.

The vco bench run at the same crossing (ss, -40 C, 1.14 V, make crossings, schematic) found the ring running at every band and control point, band 0 included, so that bench holds no stopped point there. The drift bench's stop was not rerun.
