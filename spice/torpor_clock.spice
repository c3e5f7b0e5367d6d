* ------------------------------------------------------------------------------
* torpor_clock.spice    the IP: analog core and control logic
* ------------------------------------------------------------------------------
*
* Ports as in the datasheet's port table, buses most significant bit first.
* torpor_ctrl is its routed netlist of kit standard cells, which make writes to
* build/spice/torpor_ctrl_routed.spice from the flow's 6_final.v
* (tools/routed_spice.py), or its co-simulated stand-in in build/cosim.
* pll_core is in pll_core.spice. The core and the logic have supplies of their
* own, so that the logic's switching on every reference edge can be kept off
* the ring's supply. vssa and vssd must be joined outside the IP.

.subckt torpor_clock ref_clk clk_out rst_n standby
+ reg_addr[3] reg_addr[2] reg_addr[1] reg_addr[0]
+ reg_wdata[7] reg_wdata[6] reg_wdata[5] reg_wdata[4] reg_wdata[3] reg_wdata[2] reg_wdata[1] reg_wdata[0]
+ reg_we
+ reg_rdata[7] reg_rdata[6] reg_rdata[5] reg_rdata[4] reg_rdata[3] reg_rdata[2] reg_rdata[1] reg_rdata[0]
+ lock cal_fail vdda vssa vddd vssd

* control logic, on the reference clock
xctrl  ref_clk rst_n standby reg_addr[3] reg_addr[2] reg_addr[1] reg_addr[0]
+      reg_wdata[7] reg_wdata[6] reg_wdata[5] reg_wdata[4] reg_wdata[3] reg_wdata[2] reg_wdata[1] reg_wdata[0]
+      reg_we reg_rdata[7] reg_rdata[6] reg_rdata[5] reg_rdata[4] reg_rdata[3] reg_rdata[2] reg_rdata[1] reg_rdata[0]
+      lock cal_fail band[2] band[1] band[0] pfd_rst div_rstb div4_rstb pump_en preset presetb vco_en kick hold bias_en
+      up dn div2 div4 fb vddd vssd torpor_ctrl

* analog core
xcore  ref_clk clk_out band[0] band[1] band[2] bias_en vco_en kick pump_en preset presetb hold
+      pfd_rst div_rstb div4_rstb up dn div2 div4 fb vdda vssa pll_core

.ends torpor_clock
