* ------------------------------------------------------------------------------
* stand_ins.spice    behavioural stand-ins for closing the first loop
* ------------------------------------------------------------------------------
* Development only: no sign-off row uses these. Each has the ports of the
* level it replaces, so pll_core.spice runs with any mix of them and the
* transistor levels.

.model bridge_in   adc_bridge(in_low=0.4 in_high=0.8 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out  dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model toggle      d_tff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=5p fall_delay=5p)
.model flop        d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=5p fall_delay=5p)
.model gate_and    d_and(rise_delay=250p fall_delay=20p)
.model gate_or     d_or(rise_delay=5p fall_delay=5p)
.model gate_not    d_inverter(rise_delay=5p fall_delay=5p)

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

.subckt bias_gen en ibias_pump ibias_rep ibias_fol ibias_vco vmid vdd vss
vmid vmid vss 0.6
.ends bias_gen

* ------------------------------------------------------------------------------
* Phase detector, 250 ps reset
* ------------------------------------------------------------------------------

.subckt pfd ref fb rst up upb dn dnb vdd vss
abridge [ref fb rst vdd] [dref dfb drst dhigh] bridge_in
aup   dhigh dref dnull dclear dup   dupb  flop
adn   dhigh dfb  dnull dclear ddn   ddnb  flop
aboth [dup ddn] dboth gate_and
aclr  [dboth drst] dclear gate_or
anull drst dnullb gate_not
anull2 dnullb dnull gate_not
aout  [dup dupb ddn ddnb] [up upb dn dnb] bridge_out
.ends pfd

* ------------------------------------------------------------------------------
* Pump and filter, 30 uA
* ------------------------------------------------------------------------------

.subckt charge_pump up upb dn dnb vctrl vcref vmid band0 band1 band2 pump_en
+ preset presetb hold ibias_pump ibias_rep ibias_fol vdd vss
bpump vctrl vss i=-30u*(v(dn)/1.2 - v(up)/1.2)*v(pump_en)/1.2
r1    vctrl vcref 12k
c1    vcref vdd 55p
c2    vctrl vdd 0.8p
.ends charge_pump

* ------------------------------------------------------------------------------
* Oscillator, 480 MHz at 0.6 V, -320 MHz/V
* ------------------------------------------------------------------------------

.subckt vco vctrl band0 band1 band2 en kick ibias clk_div clk_out vdd vss
* Quadrature pair with amplitude control; the phase never grows without bound.
cx x vss 1p
cy y vss 1p
bx vss x i=1p*(-6.283185307*(480e6 - 320e6*(v(vctrl) - 0.6))*v(y)*v(en)/1.2 + 2e8*v(x)*(1 - v(x)*v(x) - v(y)*v(y)) + 2e9*v(kick)/1.2)
by vss y i=1p*(6.283185307*(480e6 - 320e6*(v(vctrl) - 0.6))*v(x)*v(en)/1.2 + 2e8*v(y)*(1 - v(x)*v(x) - v(y)*v(y)))
bout clk_out vss v=0.6*(1 + tanh(8*v(x)))
bdiv clk_div vss v=0.6*(1 + tanh(8*v(x)))
.ends vco

* ------------------------------------------------------------------------------
* Divider by 16
* ------------------------------------------------------------------------------

.subckt divider clk vco_en div_rstb div4 fb vdd vss
abridge [clk vco_en div_rstb vdd] [dclk den drstb dhigh] bridge_in
aclear1 den dclear1 gate_not
aclear2 drstb dclear2 gate_not
anull   dhigh dnull gate_not
a1 dhigh dclk  dnull dclear1 dq1 dq1b toggle
a2 dhigh dq1b  dnull dclear1 dq2 dq2b toggle
a3 dhigh dq2b  dnull dclear2 dq3 dq3b toggle
a4 dhigh dq3b  dnull dclear2 dq4 dq4b toggle
aout [dq2 dq4b] [div4 fb] bridge_out
.ends divider
