# vco: band span lost to load capacitance

With the symmetric loads at 0.26 µm (twice the minimum length), the parasitic capacitance of a ring node came to about 2.8 Cu, and band 0 ran only 1.9 times faster than band 7 at the same control voltage (vco bench at typical, schematic).
Because the fixed capacitance is 5 Cu, the ratio between the fastest and slowest band can only approach 12/5 when the parasitics are small against Cu.
The loads and the input pair are now at minimum length, which brings the ratio to about 2.0 and the parasitics to about 2 Cu.
The ring therefore gives up some flicker noise in the loads for band coverage, and the tails, mirrors and V-to-I devices keep their long channels.
