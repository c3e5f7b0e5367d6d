# PFD released with the divider held after a reference jump

With auto-recalibration off, the logic bench's reference-jump cases (model, typical bands, jumps of +3, -3, +10 and -10 % while locked at 20, 25 and 30 MHz) failed all twelve times on the earlier logic. A loss of lock took ACQUIRE or LOCKED straight to RELEASE, which dropped the release request for one cycle only. div_rstb fell at once, but release_sync lags it by two reference cycles through its synchroniser and still read the last release, so RELEASE went on to ACQUIRE on its first cycle and pfd_rst fell with the divider held. fb then stays high, up stays on and vctrl fell to between 0.12 and 0.25 V. The model asserted "PFD released with the divider held" 13 times and the compliance limit 62 times over the twelve cases.

release_sync is now trusted only once it has been seen low while the request is raised, and a dropped request clears that mark in the same cycle. The same rule covers RELEASE entered after a lost reference and after a release that timed out. All twelve cases now relock on the same band without a search and with no assertion, 1.7 to 2.6 us after the jump (logic bench, model and RTL).
