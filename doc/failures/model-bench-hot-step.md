# Model bench band table with too few steps a cycle at fast and 125 C

The model bench's run at the fast corner with the relock rows' 125 C stopped with "band6 point 0: 47 time steps a cycle" (sign-off command, schematic). The band table sizes each band's time step from the bands already measured, scaled by 1/(5 + band) with 10 % to spare, and hot at fast band 6 ran faster than that scaling predicted. The oscillator module refuses a point with fewer than 50 steps a cycle, so the bench failed and the relock rows gave no value there. A band's run now retries with a step 1.5 times shorter, down to 10 ps, when a point is refused for too few steps. In the clean-clone CI run the bench then finished at that condition. It lists that no band holds any output from 320 to 480 MHz inside the control window there, and its cold start ends in cal_fail, so the relock rows stay pending at fast and 125 C.
