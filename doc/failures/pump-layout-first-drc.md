# Pump layout: first DRC run of the drawn pump

The first GDS written by the pump's layout script had 43 violations in the kit's KLayout deck (drc check of the charge_pump configuration, pump item). Twenty-eight were Metal2 spacing (M2.b), four on each of the seven 0.5 µm wide transistors (MB0off, MNoff, MENn and four driver devices): with only the top gate contact drawn, the generator's gate via pad comes within 0.12 µm of the drain and source Metal2 on a device that narrow. The others came from the script's own wiring: the tap-ring tie pad left a 0.12 µm Metal1 notch against the ring (M1.b, one per ring), the tie via had no Metal2 end cap (M2.c1), and the trunks of band0, band1 and band2, which meet a single track each, were single via pads under the Metal4 minimum area (M4.d).

Every device is now generated without its gate via, and the script drops its own gate via 0.45 µm above the contact on a short Metal1 strap. The tie pad sits 0.6 µm along the ring with a 0.4 µm Metal2 pad over the via, and every trunk is drawn at least 1 µm long. The next run was clean, with LVS matching all 44 devices and 15 ports.
