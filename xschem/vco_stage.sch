v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_stage.sch   symmetric-load ring stage with band bank} 0 -1000 0 0 0.4 0.4 {}
T {Ports} 0 -920 0 0 0.3 0.3 {}
C {iopin.sym} 20 -880 0 0 {name=p1 lab=inp}
C {iopin.sym} 20 -840 0 0 {name=p2 lab=inn}
C {iopin.sym} 20 -800 0 0 {name=p3 lab=outp}
C {iopin.sym} 20 -760 0 0 {name=p4 lab=outn}
C {iopin.sym} 20 -720 0 0 {name=p5 lab=vbp}
C {iopin.sym} 20 -680 0 0 {name=p6 lab=vbn}
C {iopin.sym} 20 -640 0 0 {name=p7 lab=band0}
C {iopin.sym} 20 -600 0 0 {name=p8 lab=band1}
C {iopin.sym} 20 -560 0 0 {name=p9 lab=band2}
C {iopin.sym} 20 -520 0 0 {name=p10 lab=vdd}
C {iopin.sym} 20 -480 0 0 {name=p11 lab=vss}
C {iopin.sym} 20 -440 0 0 {name=p12 lab=kick}
T {Symmetric loads} 200 -880 0 0 0.3 0.3 {}
T {Twice the minimum length, for less flicker and a lower threshold, so the stage keeps its headroom at ss and -40 C} 200 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -760 0 0 {name=M5 l=0.26u w=28u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -790 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 -760 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 240 -730 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 240 -760 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -760 0 0 {name=M6 l=0.26u w=28u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -790 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 400 -760 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 440 -730 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 440 -760 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -760 0 0 {name=M7 l=0.26u w=28u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -790 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 600 -760 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 640 -730 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 640 -760 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -760 0 0 {name=M8 l=0.26u w=28u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -790 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 800 -760 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 840 -730 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 840 -760 0 0 {name=l16 lab=vdd}
T {Input pair} 200 -620 0 0 0.3 0.3 {}
T {24 um: a lower gate-source voltage keeps the tail in saturation at the cold slow corner, for about 5 % more node capacitance} 200 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -540 0 0 {name=M1 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -570 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 300 -540 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 340 -510 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 340 -540 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -540 0 0 {name=M2 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -570 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 700 -540 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 740 -510 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 740 -540 0 0 {name=l24 lab=vss}
T {Tail} 200 -420 0 0 0.3 0.3 {}
T {as wide as the vbn diode (64 um / 0.5 um); twice the first cut, so its saturation voltage fits under the pair at ss and -40 C, where the larger cold current otherwise left the ring in a common-mode state for 10 to 15 ns after kick} 200 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -320 0 0 {name=M3 l=0.5u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -350 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 500 -320 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 540 -290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 540 -320 0 0 {name=l28 lab=vss}
T {Wire loads} 200 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 220 -120 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 220 -90 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 -120 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 -150 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 320 -90 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 -120 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 -150 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 420 -90 0 0 {name=l34 lab=vss}
T {Band bank, outp and outn} 1000 -880 0 0 0.3 0.3 {}
T {Cu about 78 fF, fixed capacitor about 2.6 Cu; Cu 6 % above the first band plan so that band 7 at vdd/2 stays under 360 MHz at ff, 125 C and 1.26 V with the compensated ring current} 1000 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 -740 0 0 {name=C12 model=cap_cmim w=10.257u l=12.821u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -770 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 1020 -710 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1180 -740 0 0 {name=C13 model=cap_cmim w=7.170u l=7.170u m=1 spiceprefix=X}
C {lab_pin.sym} 1180 -770 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 1180 -710 0 0 {name=l38 lab=s0p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -600 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -630 0 0 {name=l39 lab=s0p}
C {lab_pin.sym} 1140 -600 0 0 {name=l40 lab=band0}
C {lab_pin.sym} 1180 -570 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1180 -600 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1220 -460 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1220 -490 0 0 {name=l43 lab=s0p}
C {lab_pin.sym} 1220 -430 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1340 -740 0 0 {name=C15 model=cap_cmim w=7.170u l=14.340u m=1 spiceprefix=X}
C {lab_pin.sym} 1340 -770 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 1340 -710 0 0 {name=l46 lab=s1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -600 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -630 0 0 {name=l47 lab=s1p}
C {lab_pin.sym} 1300 -600 0 0 {name=l48 lab=band1}
C {lab_pin.sym} 1340 -570 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1340 -600 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1380 -460 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1380 -490 0 0 {name=l51 lab=s1p}
C {lab_pin.sym} 1380 -430 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -740 0 0 {name=C17 model=cap_cmim w=14.340u l=14.340u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -770 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 1500 -710 0 0 {name=l54 lab=s2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -600 0 0 {name=M17 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -630 0 0 {name=l55 lab=s2p}
C {lab_pin.sym} 1460 -600 0 0 {name=l56 lab=band2}
C {lab_pin.sym} 1500 -570 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1500 -600 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 -460 0 0 {name=C18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1540 -490 0 0 {name=l59 lab=s2p}
C {lab_pin.sym} 1540 -430 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1660 -740 0 0 {name=C19 model=cap_cmim w=10.257u l=12.821u m=1 spiceprefix=X}
C {lab_pin.sym} 1660 -770 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 1660 -710 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 -740 0 0 {name=C20 model=cap_cmim w=7.170u l=7.170u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -770 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 1820 -710 0 0 {name=l64 lab=s0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -600 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 0 {name=l65 lab=s0n}
C {lab_pin.sym} 1780 -600 0 0 {name=l66 lab=band0}
C {lab_pin.sym} 1820 -570 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1820 -600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1860 -460 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1860 -490 0 0 {name=l69 lab=s0n}
C {lab_pin.sym} 1860 -430 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1980 -740 0 0 {name=C22 model=cap_cmim w=7.170u l=14.340u m=1 spiceprefix=X}
C {lab_pin.sym} 1980 -770 0 0 {name=l71 lab=outn}
C {lab_pin.sym} 1980 -710 0 0 {name=l72 lab=s1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -600 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -630 0 0 {name=l73 lab=s1n}
C {lab_pin.sym} 1940 -600 0 0 {name=l74 lab=band1}
C {lab_pin.sym} 1980 -570 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1980 -600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 -460 0 0 {name=C23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2020 -490 0 0 {name=l77 lab=s1n}
C {lab_pin.sym} 2020 -430 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2140 -740 0 0 {name=C24 model=cap_cmim w=14.340u l=14.340u m=1 spiceprefix=X}
C {lab_pin.sym} 2140 -770 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 2140 -710 0 0 {name=l80 lab=s2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -600 0 0 {name=M24 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -630 0 0 {name=l81 lab=s2n}
C {lab_pin.sym} 2100 -600 0 0 {name=l82 lab=band2}
C {lab_pin.sym} 2140 -570 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2140 -600 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2180 -460 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2180 -490 0 0 {name=l85 lab=s2n}
C {lab_pin.sym} 2180 -430 0 0 {name=l86 lab=vss}
T {Switch width scales with its capacitor} 1000 -380 0 0 0.2 0.2 {}
T {Band 0 carries about 4.6 Cu with the node's own parasitics, so band 0 runs about 2.5x band 7. The span covers 1.19x the ff-to-ss spread at 125 C.} 1000 -340 0 0 0.2 0.2 {}
T {Start kick} 200 -1420 0 0 0.3 0.3 {}
T {Holds outp low while kick is high, so a noiseless ring starts from a set state. Only the first stage gets kick.} 200 -1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -1300 0 0 {name=M26 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -1330 0 0 {name=l1001 lab=outp}
C {lab_pin.sym} 200 -1300 0 0 {name=l1002 lab=kick}
C {lab_pin.sym} 240 -1270 0 0 {name=l1003 lab=vss}
C {lab_pin.sym} 240 -1300 0 0 {name=l1004 lab=vss}
