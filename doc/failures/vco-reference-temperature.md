# Temperature-compensated ring reference

The ring's reference ibias_vco comes from bias_gen's beta-multiplier core, which is nearly PTAT (12.9 µA at -40 °C and 27 µA at 125 °C at ss and 1.14 V), while the ring at a fixed current runs 16 to 21 % faster hot than cold. A band chosen at one temperature end therefore leaves the control window at the other (drift-band-hold).

The attempt replaced ibias_vco by a Vgs-over-R current: a 10 µm / 2 µm NMOS whose gate-source voltage is held across 36 µm of rppd by a follower and a PMOS mirror loop, with a weak start-up pull-up and a switch that opens the loop in standby. rppd is nearly flat in temperature, so the current fell from 20.5 µA at -40 °C to 16.2 µA at 125 °C at typical (0.79 of its cold value), 20.4 to 16.7 µA at slow and 20.6 to 15.7 µA at fast, and it moved by under 1 % between 1.14 V and 1.26 V (operating points, schematic).

It could not be kept, for two reasons found in points of the oscillator module (schematic, ring with the second-cut vco_bias and 0.26 µm loads). At the slow corner (ss, 125 °C) band 0 reached only 466.4 MHz at vdd/2 - 0.225 V, under the 480 MHz of the band_high row, because the ring now gets 16.6 µA where it had 27 µA. At ss, -40 °C and 1.14 V the larger cold current left the stage without headroom, and with 0.13 µm loads four of five points in bands 0 and 7 gave no clk_out edge (vco-slow-cold-common-mode). The process spread of the ring (a ratio of about 2 between fast and slow at the same band and current) was carried partly by the PTAT reference, which gives the slow corner more current because it is hot. A compensated reference needs either more band range or a stage whose speed depends less on the process. The drift bench was not run with this reference. bias_gen keeps its first-cut core.

With the first-cut reference kept, the vco bench at ss, -40 °C and 1.14 V (bench script at that condition, schematic) found every point running but the highest band at 369.5 MHz, so 480 MHz cannot be reached at that crossing. The compensated reference was not tried together with the 0.26 µm loads at that condition, which is the next step for both this case and the band hold.
