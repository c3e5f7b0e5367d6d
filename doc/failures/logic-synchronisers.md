# Reset, standby and reference loss without synchronisers

The earlier logic released its flops straight from rst_n, so the release could fall anywhere in a reference period. standby passed one flop and was also read unregistered in the lock declaration, and ref_lost from the div4 domain drove pfd_rst and lock through gates alone. The logic bench's reset_async case (model, typical bands, 25 MHz) asserts rst_n 0.3 of a period after a rising reference edge and releases it 0.7 of a period after one. On the earlier logic the sequencer left OFF on the first reference edge after the release.

rst_n now passes a reset synchroniser, which clears every flop at once and releases them on the second rising reference edge, so the sequencer leaves OFF on the third. standby passes two flops and is read only at their output. ref_lost reaches pfd_rst and lock through a flop pair of the reference domain that it sets at once and that clears on the second reference edge after the watchdog drops it, because with the reference stopped no edge could register the loss. The sequencer still reads ref_lost through its own two-flop synchroniser. The lock window's ten delay cells stay instances of sg13g2_dlygate4sd3_1 under SYNTHESIS, and a Yosys read of the RTL with that define keeps all ten after flatten and opt.

The synchronisers add latency that three existing cases read. The register port answers from the third reference edge after rst_n rises, so the registers case now waits two edges before its first read. standby takes effect on the third rising reference edge after it rises, so standby_mid_search and standby_mid_wake_check now sample the state just after that edge instead of just before it. A lock declared in the first two reference cycles of standby can no longer be blocked, as described in the note on lock in standby. With these changes every case of the logic bench passes, including reset_async, and standby_anywhere runs 200 standby cycles with standby changing at random points of the reference period, with no hang, no false lock and no wrong lock (logic bench, model and RTL).
