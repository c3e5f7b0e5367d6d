# Model comparison read the ring's gain from a coarse table

The first comparison of the real-number model with the settling run at typical (loop bench, model against schematic) gave 6.2 % on the phase step but 19.6 % on the frequency step, just under the 20 % limit. The model's response peaked about 150 ps above the transistors' after the 1 % step. The model interpolates its band table linearly, and the table was written at the five control points of the block measurements, so near vdd/2 the model used the chord between 0.375 V and 0.6 V: -387 MHz/V against the fit's -459 MHz/V at the lock point, 16 % less loop gain. The loop bench now writes the settling run's fitted band on 61 points across the pump's range, which keeps the chord within 1 % of the fit. The errors then fell to 5.2 % and 2.1 % at typical, and 7.3 % and 3.5 % at slow and 4.3 % and 1.7 % at fast in the CI run.

The model bench's own table keeps three points per band over the control window for CPU time, so the cold start and relock it runs use chord gains too. Their times are therefore approximate by about the same share.
