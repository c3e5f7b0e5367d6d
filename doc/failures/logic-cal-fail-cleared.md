# cal_fail kept through a new search and after disable

On the earlier logic cal_fail stayed set from a failed search through the next one, and after disable. The logic bench's cal_fail_cleared case (model, typical bands) fails a search on a reference outside every band, then gives a 25 MHz reference and writes recalibrate. The status register read 0x22 (search, calibration failure) during the new search, and after a second failure and a disable it read 0x02.

cal_fail is now cleared wherever PRESET or START is entered from a state in which it may be set: disable, a recalibration, the end of the hold-off in FAILED, and a wake from a failed state. The case now reads 0 during the new search, locks on the nearest band, and reads 0 after disable (logic bench, model and RTL).
