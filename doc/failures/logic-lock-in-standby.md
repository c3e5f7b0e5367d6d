# Lock asserted for one cycle as standby rose

In the logic bench's 1,000 standby and wake cycles (model, typical bands, 25 MHz), lock rose three times in the reference cycle in which standby had just risen. The sequencer reads standby through one register, so a lock declared on that edge showed for one cycle before standby took over. standby comes from the power manager synchronous to the reference, so the lock declaration now also reads it unregistered, and no lock is declared in the cycle it rises. The case now passes with no hang and no false lock.
