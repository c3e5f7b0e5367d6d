# Lock fell late with the reference stopped

The logic bench's reference-stop case (model, typical bands, 25 MHz) first ran with the watchdog at 12 div4 cycles and found lock falling 244.7 ns after the last reference edge, against four reference periods (160 ns). With no reference edge the PFD leaves dn on, which raises vctrl by about Icp·R1 at once and slows the ring by a quarter or more, so 12 div4 cycles take well over three reference periods. The watchdog now fires after 8 div4 cycles without a reference toggle, and lock falls 149.8 ns after the last edge. The watchdog only acts on lock and the PFD while the loop is closed, where the ring is within the calibration window and a reference period holds about 4 div4 cycles, so 8 cycles cannot fire on a running reference. The excursion of vctrl itself is not prevented: the model's compliance assertion still fires five times in that case, before the watchdog holds the PFD.
