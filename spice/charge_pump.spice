* ------------------------------------------------------------------------------
* charge_pump.spice    pump, both OTAs, preset and loop filter
* ------------------------------------------------------------------------------

.subckt charge_pump up upb dn dnb vctrl vcref vmid band0 band1 band2 pump_en
+ preset presetb hold ibias_pump ibias_rep ibias_fol vdd vss

xpump     up upb dn dnb vctrl vdump vrep vbn ibias_pump band0 band1 band2 pump_en
+         vdd vss pump

* The sink gate lowers vrep as it rises, so vrep goes to the non-inverting
* input to close the replica loop with negative feedback.
xreplica  vrep vcref vbn ibias_rep pump_en vdd vss ota_replica

xfollower vcref vdump ibias_fol pump_en hold vdd vss ota_follower
xpreset   vmid vcref vdump preset presetb vdd vss preset
xfilter   vctrl vcref vdd vss loop_filter

.ends charge_pump
