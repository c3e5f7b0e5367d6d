# Logic: a read after a write in standby returned the old value

In standby with the clock gate shut, a register written and then read at the same address returned its contents from before the write, and kept doing so until the address changed or standby ended. reg_rdata runs on seq_clk. The gate passed the write's own edge, on which reg_rdata still samples the old contents, and then stayed shut because reg_addr equalled addr_seen. While locked the clock runs, so the same sequence read correctly. The logic bench case standby_clock_gate never read after its write, so it did not see this.

The case standby_readback now covers it. With the address held, it writes and reads back the override register (06, 03, 09, 07 and 00, the write of 9 ignored), the control register (0b, 03, 01 and 09, enable kept) and the status register, where a write of 0 must leave the reference-lost bit set and a write of 1 must clear it. The bit is set beforehand by a stop of 0.2 us of the reference. The sequence runs once while locked and then in standby, with the first write on each rising reference edge from 7 to 13 after standby rises (the gate shuts on edge 8). On the earlier logic every read in standby after a write of a new value was stale (9 misses at each of the seven edges), while the locked pass read correctly.

## Fix

A flop on the free reference clock, written, holds reg_we for one cycle and opens the gate for the edge after every write, so reg_rdata takes the new value on that edge as it does while the clock runs. The free clock now carries twelve flops. The case standby_clock_gate counts two sequencer edges for a write. standby_readback passes, and so do the other 64 cases of the logic bench (model and RTL).
