# Band hold lost over temperature and supply

The drift bench (schematic) calibrates a band at one corner of -40 or 125 °C and 1.14 or 1.26 V and holds it at the others. At typical, 320 MHz was calibrated to band 3 at -40 °C and 1.14 V, where that band runs at 318.9 MHz at vctrl = vdd/2, and the same band ran at 593.2 MHz at 125 °C and 1.26 V. The worst margin was -53.8 % of the target at typical, -54.6 % at slow and -55.8 % at fast, so the loop leaves the control window as the die warms or the supply rises.
The main cause is ibias_vco, which the beta-multiplier core makes nearly PTAT (15.0 µA at -40 °C and 27.0 µA at 125 °C, typical, 1.14 V), and the ring scales I0 and its tails with it.
With bias_gen replaced by an ideal 20 µA mirror as in the vco bench, the margin at typical is still -10.5 %, because the ring alone runs 16 to 21 % faster at 125 °C than at -40 °C and 10 to 15 % faster at 1.26 V than at 1.14 V (scratch runs, band 2, schematic).
A band tunes by about -20 to -28 % and +14 to +18 % over the window, and the band search can leave the target half a band step (about 5 %) from the band centre, so the mid-window frequency of a band may move by no more than about 8 % between any two of the four conditions.
No fix has been made. A temperature-compensated ibias_vco (falling by roughly 15 % from -40 °C to 125 °C) and a lower supply sensitivity of the ring at fixed bias are both needed, because either alone leaves more than 8 %.
