# Settling run stepped over fb edges

The first settling run at typical (loop bench, schematic) kept up high for 82 ns after the first comparison and drove vctrl to 0.22 V. The PFD had missed two fb edges, because ngspice, with its default trtol of 7 and a 0.5 ns step limit, jumped over the whole edge of the buffered behavioural fb in one step. The PFD alone, fed the same edges, worked at both step limits. The settling run now uses trtol = 1, which costs about half as much time again. At slow, after the ring had sped up, the same run then stopped with a time step too small at the first fb edge. The behavioural edge is now tanh(20 sin) before the kit buffer instead of tanh(50 sin), and both changes are kept.
