# Follower layout: finger widths of the tails and the NMOS mirror

The first plan for redrawing the follower with few transistors drew every device as a few wide fingers, with the tails MTNE and MTPE as four and eight fingers of 16 um and the PMOS input pair as halves of one 24 um finger. Magic extracts one transistor for each finger of the kit's multi-finger devices, so only wider fingers lower the count that every simulation of the extracted cell pays for.

Operating points of the kit's typical model (ngspice runs outside the benches, MB and MPBD as diodes at 5 uA, tail drains at 0.4 V and 0.4 V below vdd) showed that the tails cannot take wider fingers. MTNE is a 1:32 ratio to the 2 um finger of MB, and the narrow-width effect at L = 2 um moved its 160 uA to 178, 206 and 244 uA with fingers of 4, 8 and 16 um. MTPE at 8 and 16 um fingers carried 2.8 % and 5.0 % less than at the schematic's 4 um. A sweep of single fingers at a fixed bias also showed the PMOS current per um falling steeply above about 16 um, from 6.3 uA at 16 um to 1.8 uA at 32 um (L = 0.5 um, 0.65 V from gate to source), while the model's stated range ends at 10 um. The tails therefore keep the schematic's fingers (32 of 2 um and 32 of 4 um), drawn as two multi-finger devices each, and no other finger is wider than 8 um.

The second drawing (111 transistors, fingers of 6 um in MN3 and MN4) passed `signoff run signoff/charge_pump.toml`, but the pump bench (`signoff sim signoff/torpor_clock.toml pump --corner typical --samples 2`) gave a phase offset of -4.03 ps against -3.36 ps on the unit-device layout, and vdump sat 2.57 mV below vcref in its locked run against 1.90 mV. Operating points of the follower alone with each group's fingers changed in turn traced 0.59 mV of the 0.67 mV to the NMOS mirror. Its gate-source voltage sets e1, the drain of MP1, and falls with wider fingers through the same narrow-width effect. MN3 and MN4 are now drawn with 1 um fingers, six a half in ABBA order, which gives -1.81, -1.85 and -1.88 mV at typical, slow and fast against -1.89, -1.92 and -1.91 mV for the schematic. The follower then holds 131 transistors, of which the tails are 64. Fewer would need a bias whose reference diodes have the tails' finger width, which is a change of the schematic.
