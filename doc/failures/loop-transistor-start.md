# Transistor run started away from its settled state

The first transistor run placed the reference 300 ps ahead of the first fb edge and took the spur, power and phase error over the last 16 of 20 cycles. The phase error was still moving by 31, 147 and 21 ps peak-to-peak (typical, slow, fast) over that window, so the spur and the power were read in a transient.

The run now starts from the settling run's state just before its frequency step: vctrl and vcref at their averages over the 16 settled cycles, trimmed together by the fitted slope to the ring in the core, and the reference placed at the settled phase error. A first attempt still started 85 ps off at typical (initial error -108.6 ps against -23.9 ps settled, spread 103.8 ps over the window), because the reference was placed at the source and the kit buffer in front of the PFD delays it. The release probe now measures that buffer's delay and the reference is placed behind it. The second attempt started at -23.1 ps and settled to -41 ps within eight cycles (see the note on fb's edge rate), so the run now lets eight cycles pass before its 16-cycle window. After the window a 100 ps reference phase step shows the sign of the correction.

In the clean-clone CI run the transistor run's 16-cycle window held 7.5 ps of spread at typical and 10.2 ps at fast, but 25.4 ps at slow, where the static phase error moved from the settling run's 1.3 ps to 22.5 ps (loop bench, schematic). The slow loop's bandwidth is near 0.7 MHz, so eight cycles are about one time constant there, and the whole transistor loop settles at a different static error than the settling run for the same reason as at typical before the fb buffer (see the note on fb's edge rate). No fix has been made. The rows of lock and static phase error are the settling run's, as the specification allows for the split loop; the transistor run's figures are printed beside them.

On the second-cut ring the run at typical first read 38.9 ps of spread and 64.8 ps of static phase error (loop bench, schematic). Its phase error climbed from -7 to 81 ps over 25 cycles: the ring in the core started 0.07 % slow after the one trim by the fitted slope, and the filter's zero stretched the correction over microseconds. Starting the ring from an initial condition instead of kick alone left 38.6 ps. The run now trims a second time by the slope between the first two probes, and the clean-clone CI run of 609e0b4 then read 6.6, 8.0 and 10.7 ps of spread (typical, slow, fast).
