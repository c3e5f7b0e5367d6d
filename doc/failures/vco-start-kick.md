# Ring start in a noiseless run

The first cut started the ring by stepping extra current into vbn while kick was high, which moves both sides of every stage alike. Once vbn was driven by the larger second-cut chain, the same step moved it by a quarter as much, and at ss, -40 °C and 1.14 V some points of the oscillator module (schematic) gave their first clk_out edge only after 17 ns, or none in 30 ns. vco_stage now has a kick input, which only the first stage uses, with a 4 µm NMOS that holds outp low while kick is high. The ring then starts from that state when kick falls, and at typical every point gave its first edge within 1.3 ns of the kick's fall.
