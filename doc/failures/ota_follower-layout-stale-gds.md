# Follower layout: failed script over an earlier GDS

The first build of the multi-finger follower printed Magic's `Can't place a cell on an exact copy of itself` and `key "D" not known in dictionary`, and `make layout` still ended without an error. The pair helper had named both B halves of the NMOS pair MN2b, so the second placement landed on the first and the script stopped. Magic stopped before `layout::write_gds`, so the GDS of the earlier drawing stayed in build/gds and passed the Makefile's check that the file is not empty.

The halves are now named a and b on each side (MN1a, MN2a, MN2b, MN1b). The Makefile's check still accepts an older GDS after a failed script, so a layout build must be read for Magic's errors until that rule deletes the GDS before Magic runs.
