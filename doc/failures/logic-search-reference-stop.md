# Wrong band or cal_fail after a reference stop during the search

The logic bench's search-stop cases stop the reference for 0.2 us and for 1 us inside the count window of each of the four search steps, at 20, 25 and 30 MHz (model, typical bands). On the earlier logic 13 of the 24 cases failed. The window is timed on the reference, so it stayed open through the stop while div4 went on counting, and the step read the ring as fast. At 20 MHz the search kept band 4 where band 3 is nearest, and at 25 and 30 MHz the 1 us stops in five cases ended in cal_fail (for example band 4 or band 1 kept where band 2 is nearest). FAILED then held for good, even with auto-recalibration on.

The watchdog's fixed limit of eight div4 cycles cannot tell a stop from a fast ring during a search, because a ring over twice the target frequency reaches it on every reference period. The counter now also records the longest run of div4 rising edges without a reference toggle inside the window, and a count is taken again when that run exceeds two reference periods at the count's own rate (count / 32 edges). The check is skipped for counts under 128, where div4 may miss toggles, and for a saturated count. FAILED now returns to PRESET after a hold-off of 512 reference cycles when auto-recalibration is on, and cal_fail reads 0 from that preset.

All 24 cases now keep the nearest band and lock after one search. The outside_low and outside_high cases still end in cal_fail, hold FAILED for 400 cycles with the loop open, and fail again after the second search that the hold-off starts (logic bench, model and RTL).
