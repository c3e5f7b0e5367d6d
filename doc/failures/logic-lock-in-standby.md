# Lock asserted for one cycle as standby rose

In the logic bench's 1,000 standby and wake cycles (model, typical bands, 25 MHz), lock rose three times in the reference cycle in which standby had just risen. The sequencer read standby through one register, so a lock declared on that edge showed for one cycle before standby took over. The first fix read standby unregistered in the lock declaration as well.

That fix was removed when standby was given a two-flop synchroniser and read only at its output, because an input read unregistered is a timing path of its own and a hazard if standby is not synchronous to the reference. The sequencer now sees standby on the third rising reference edge after it rises, so a lock declared on the first two edges cannot be blocked and falls on the third. The testbench and the model's assertions now count a lock as false when it rises after standby has been high at more than two rising reference edges, and the model also asserts that lock is low after the third. The standby_cycles case passes with no hang and no false lock under that rule (logic bench, model and RTL).
