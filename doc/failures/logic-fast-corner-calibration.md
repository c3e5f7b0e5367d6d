# Calibration fails at the fast corner's lowest references

The logic bench's reference sweep on the fast corner's band table sets cal_fail at every reference from 20.0 to 22.4 MHz (320 to 358 MHz). Band 7, the slowest, runs at 404.9 MHz at vmid and reaches 297.4 MHz at the top of the control window, so it holds those targets, but its count at vmid is 13 to 27 % above 256, past the calibration limit of 32 counts (12.5 %) on the kept band's own count. From 22.5 to 25 MHz the loop locks on band 7 with vctrl near the top of the window, and during acquisition vctrl passes vdd - 0.25 V thirteen times, because Icp·R1 in band 7 is 0.62 V with the nominal pump values. No fix has been made. Either the ring's band plan must put a band's vmid frequency within 12.5 % of 320 MHz at fast, or the calibration rule must change (for example, trying to lock on an end band and failing on the acquisition limit), which is an architecture change for review. The case stays in the bench as a listed miss.
