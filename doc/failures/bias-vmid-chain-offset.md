# vmid buffer offset from its bias chain

The first vmid buffer biased its class-AB output from a chain of an NMOS diode above and a PMOS diode below the divider tap, with the tap driven only by a 2 x 104 k rppd divider. The bias bench at typical (schematic) gave vmid = 0.654 V against 0.600 V, and still 0.623 V once the core ran at 2.5 uA a branch. The long PMOS diode (32 um / 1 um) needed 0.55 V, so the NMOS sink under it was left with 0.05 V and ran in triode, and the 1 uA difference between the chain's source and sink flowed into the high-impedance tap. The tap is now also driven by a 2 x 24.7 k divider that en switches on, the chain PMOS is 16 um wide at minimum length (about 0.37 V), and a 2 x 304 k divider only holds vmid through a transmission gate while en is low. With the NMOS output trimmed to 6x against 8x for the PMOS, vmid is now within 3 mV of vdd/2 at typical, slow and fast.
