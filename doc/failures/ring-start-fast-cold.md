# Ring does not start at fast and -40 C with a 2 ns kick

The model bench at the fast corner (ff, -40 C, 1.26 V, schematic) stopped with "clk_out made no full-swing edge" in its ring start-up measurement, which enables the ring in band 5 (the band picked for 320 MHz) at vctrl = 0.677 V and releases kick 2 ns later. clk_out stayed at 0 V for the whole 35 ns after vco_en rose. The ring's tail bias vbn reached 0.29 V while kick was high and then fell to 0.18 V, against about 0.55 V when the ring runs, and the stage outputs settled near the supply without oscillating.

The same deck was rerun with the vco_bias, vco_stage and bias_gen netlists of the second cut before the band-plan changes (scratch run, schematic). It gave the same waveforms, with vbn at 0.29 V and then 0.18 V and no edge on clk_out, so the failure belongs to the second cut's filtered bias chain and not to the band plan. The reference and I0 filters (about 400 k and 5 pF each) start from 0 V, and a 2 ns kick cannot charge them, so vbn then rises only with their 2 us time constant.

The next step is to hold kick until the bias filters have charged, as the second cut requires, or to precharge the filter capacitors while the ring is off. The ring start-up measurement and the model bench's fast-corner rows stay unmeasured until then.

The ring start-up measurement now holds vco_en and kick high from the operating point, so the filters are charged through their bypasses as after a long kick, and it times the first edge from kick's fall. The logic holds kick for 24 reference cycles at every start and wake (vco-bias-wake-settling).
