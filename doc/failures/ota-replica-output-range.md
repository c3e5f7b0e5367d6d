# Replica OTA output range at high vcref

In the first DC sweep of the charge pump level (typical, schematic, vctrl and vcref swept together from 0.2 to 1.0 V), vrep stopped at about 0.80 V once vcref passed 0.85 V, and the up/down mismatch grew to -3% at 0.9 V and -7% at 1.0 V. The replica OTA's NMOS half then carries the loop alone, and its tail node sits at vcref minus the input pair's gate-source voltage, so its output could not pull vbn down to the 0.39 V that the first sink (8 um by 1 um) needed. The input pair was made short and narrow (0.3 um by 0.13 um) to raise its gate-source voltage, and the sink was redrawn at W/L = 2 (6 um by 3 um), which moves vbn up to about 0.52 V. The loop now holds vrep within 15 mV of vcref up to 0.9 V, and the mismatch at 0.9 V is -0.62%.
