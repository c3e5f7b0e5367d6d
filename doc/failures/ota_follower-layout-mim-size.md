# Follower reservoir capacitor drawn at 30 um

The first LVS check of the drawn follower (`signoff run signoff/charge_pump.toml --only drc,lvs,pex`, layout) failed on the reservoir capacitor alone: CD was a cap_cmim of 1296 µm² in the schematic and 900 µm² in the layout. The kit's Magic generator for cap_cmim carries default limits of 30 µm on both width and length and clamps a larger request to them, with only a warning on stderr. The cap is a legal device up to 5,625 µm², so the limits are raised for this one placement (`wmax 75 lmax 75`) and the cap is drawn at 36 µm by 36 µm as in the schematic. The next check matched all 25 devices and the 7 ports.
