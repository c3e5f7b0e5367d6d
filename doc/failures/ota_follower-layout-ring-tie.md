# Follower ring ties under the Metal2 minimum area

The first DRC check of the drawn follower (`signoff run signoff/charge_pump.toml --only drc,lvs,pex`, layout) found three Metal2 shapes under the 0.144 µm² minimum area (M2.d), at (-0.4, 18.1), (-0.4, 46.98) and (-0.4, 59.86). All three were the tap ring ties of the NMOS input pair, PMOS input pair and PMOS tail rows. Those rows listed their supply twice among the tracks below the row, meant as a second track beside the signal tracks, and the second entry replaced the first. The ring was then placed for one track fewer than it had, so each tie stopped 0.3 µm above its track and its Metal2 stub was left too short. The extra supply tracks now have keys of their own (`vss:shield`, `vdd:shield`) and the tail row lists its supply once. The next check reported no violation.
