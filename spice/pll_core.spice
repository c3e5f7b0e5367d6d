* ------------------------------------------------------------------------------
* pll_core.spice    analog core of torpor-clock
* ------------------------------------------------------------------------------

.subckt pll_core ref_clk clk_out band0 band1 band2 bias_en vco_en kick pump_en
+ preset presetb hold pfd_rst div_rstb div4_rstb up dn div2 div4 fb vdd vss

* bias
xbias  bias_en ibias_pump ibias_rep ibias_fol ibias_vco vmid vdd vss bias_gen

* phase detector and pump
xpfd   ref_clk fb pfd_rst up upb dn dnb vdd vss pfd
xcp    up upb dn dnb vctrl vcref vmid band0 band1 band2 pump_en preset presetb hold
+      ibias_pump ibias_rep ibias_fol vdd vss charge_pump

* oscillator and divider
xvco   vctrl band0 band1 band2 vco_en kick ibias_vco clk_div clk_out vdd vss vco
xdiv   clk_div vco_en div4_rstb div_rstb div2 div4 fb vdd vss divider_taps

.ends pll_core
