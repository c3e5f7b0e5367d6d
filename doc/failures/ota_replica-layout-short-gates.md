# Replica OTA layout rules at 0.13 um gates

The first drawing of ota_replica had 74 violations in Magic's own DRC, all on the devices with 0.13 um gates (MN1, MN2 and their dummies, MBoff, MENn, MOff, MENp and MPBoff). The generator puts the poly contact 0.22 um from the channel, which on a gate this short leaves the gate's Metal1, Via1 and Metal2 pads 0.16 to 0.19 um from the source and drain pads (M1.b, V1.b and M2.b ask for 0.18, 0.21 and 0.21 um). The 0.3 um wide sources and drains of MN1, MN2 and their dummies also had Metal1 pads of 0.063 um², under the 0.09 um² of M1.d. These devices are now generated with the poly contact 0.35 um from the channel, and their Metal1 pads are lengthened to 0.455 um below the contact.

A later version failed the kit's deck once (`signoff run signoff/charge_pump.toml --only drc`) on M3.d, at a Metal3 track whose only terminal lay under its own spine, which left a 0.3 um square. Tracks are now at least 0.5 um long. The same check now reports no violation.
