# Drift bench too slow on the shared oscillator module

The drift bench was moved onto torpor/oscillator.py, so that each of its points became a whole vco level fed by its own bias_gen and measured over a settled window, like the vco bench's. At typical on the landed ring the moved bench had not finished after its 20-minute limit (sign-off command, schematic), because every band is chosen at one of the four temperature and supply conditions for one of the three targets, so each condition's run of tuning ends holds sixteen rings. The bench was put back to its own deck and measurement code, which ran within the limit at every corner. The band-hold row is unmet either way, and the move waits for a ring whose band holds over temperature, when far fewer bands need their ends measured.
