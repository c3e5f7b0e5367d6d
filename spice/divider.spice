* ------------------------------------------------------------------------------
* divider.spice    divide-by-16 feedback divider, div4 tap
* ------------------------------------------------------------------------------

.subckt divider clk vco_en div_rstb div4 fb vdd vss

* prescaler, held only while the ring is stopped
xs1  clk   vco_en    q1    qb1  vdd  vss  tspc_div2
xs2  q1    vco_en    div4  qb2  vdd  vss  tspc_div2

* feedback stages
* Stage 4 is clocked by qb3 and fb is taken from qb4. fb therefore idles high in
* reset, and its first rising edge follows the fourth div4 rising edge after release.
xs3  div4  div_rstb  q3    qb3  vdd  vss  tspc_div2
xs4  qb3   div_rstb  q4    qb4  vdd  vss  tspc_div2

* fb driver
* The PFD's pass-gate flip-flops trigger late on a slow clock edge, so qb4's
* 80 ps edge is buffered to match the reference's kit buffer.
xfbbuf fb  qb4  vdd  vss  sg13g2_buf_4

.ends divider
