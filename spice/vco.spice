* ------------------------------------------------------------------------------
* vco.spice    four-stage differential ring oscillator
* ------------------------------------------------------------------------------

.subckt vco vctrl band0 band1 band2 en kick ibias clk_div clk_out vdd vss

xbias  vctrl vbp vbn ibias en kick vdd vss vco_bias

* ring, crossed at the first stage, which alone takes the start kick
xs1    r4n r4p r1p r1n vbp vbn band0 band1 band2 vdd vss kick vco_stage
xs2    r1p r1n r2p r2n vbp vbn band0 band1 band2 vdd vss vss  vco_stage
xs3    r2p r2n r3p r3n vbp vbn band0 band1 band2 vdd vss vss  vco_stage
xs4    r3p r3n r4p r4n vbp vbn band0 band1 band2 vdd vss vss  vco_stage

xbuf   r4p r4n en clk_div clk_out vdd vss out_buffer

.ends vco
