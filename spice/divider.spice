* ------------------------------------------------------------------------------
* divider.spice    divide-by-16 feedback divider, div2 and div4 taps
* ------------------------------------------------------------------------------

.subckt divider_taps clk vco_en div4_rstb div_rstb div2 div4 fb vdd vss

* prescaler
* Stage 1 is held only while the ring is stopped. Stage 2 is also held for one
* div2 period when the logic slips div4 before a release.
xs1  clk   vco_en     q1    qb1  vdd  vss  tspc_div2
xs2  q1    div4_rstb  div4  qb2  vdd  vss  tspc_div2

* feedback stages
* Stage 4 is clocked by qb3 and fb is taken from qb4. fb therefore idles high in
* reset, and its first rising edge follows the fourth div4 rising edge after release.
xs3  div4  div_rstb  q3    qb3  vdd  vss  tspc_div2
xs4  qb3   div_rstb  q4    qb4  vdd  vss  tspc_div2

* fb driver
* The PFD's pass-gate flip-flops trigger late on a slow clock edge, so qb4's
* 80 ps edge is buffered to match the reference's kit buffer.
xfbbuf fb  qb4  vdd  vss  sg13g2_buf_4

* div2 driver, so that the logic's clock pins do not load stage 2's clock
xd2buf div2  q1  vdd  vss  sg13g2_buf_1

.ends divider_taps

* The divider alone, with stage 2 held by vco_en as in the block benches
.subckt divider clk vco_en div_rstb div4 fb vdd vss
xtaps clk vco_en vco_en div_rstb div2 div4 fb vdd vss divider_taps
.ends divider
