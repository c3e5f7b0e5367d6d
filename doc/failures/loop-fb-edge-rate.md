# Static phase error set by fb's edge rate

Started from the settling run's state, the whole transistor loop at typical settled at -41.4 ps of phase error (transistor run, schematic), against -23.9 ps in the settling run just before its frequency step. The error moved from -23 ps to -41 ps within eight reference cycles and then held within 3 ps, so the loop was settled at a different point, not drifting.

The PFD's flip-flops are pass-gate latches clocked by ref and fb, and they trigger later on a slower clock edge. The reference reaches the PFD through a kit buffer (31 ps from 20 % to 80 %), while fb came straight from the TSPC chain's qb4 (82 ps), and the settling run's behavioural fb through a one-times kit buffer. The loop then locks with fb's mid-swing crossing ahead of the reference's by the difference in trigger delay.

qb4 now drives fb through sg13g2_buf_4, the same cell as the reference, and the settling run's behavioural divider ends in the same cell. At typical the settling run's static phase error went from -22.5 ps to -3.6 ps, and the transistor run settles at -6.1 ps with a spread of 5.7 ps over 16 cycles (schematic, loop bench). The divider bench still divides up to 4.5 GHz and keeps fb still while div_rstb is low.
