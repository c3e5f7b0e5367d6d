# Settling run stepped over fb edges

The first settling run at typical (loop bench, schematic) kept up high for 82 ns after the first comparison and drove vctrl to 0.22 V. The PFD had missed two fb edges, because ngspice, with its default trtol of 7 and a 0.5 ns step limit, jumped over the whole edge of the buffered behavioural fb in one step. The PFD alone, fed the same edges, worked at both step limits. The settling run now uses trtol = 1, which costs about half as much time again. At slow, after the ring had sped up, the same run then stopped with a time step too small at the first fb edge. The behavioural edge is now tanh(20 sin) before the kit buffer instead of tanh(50 sin), and both changes are kept.

With the temperature-compensated ring, the clean-clone CI run of a5f51ca stopped the fast corner's settling run at 112 ns with a time step too small on the reference buffer's input (xrefbuf.net1), on a reference edge. The same deck ran past that point with a 0.2 ns step limit, with the default trtol, with gear integration and with reltol at 5e-4 (scratch runs of the first 400 ns). The settling run now keeps trtol = 1 and takes a 0.2 ns step limit in place of 0.25 ns.
