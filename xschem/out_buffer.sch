v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buffer.sch   ring to CMOS clock converter} 0 -1000 0 0 0.4 0.4 {}
T {Ports} 0 -920 0 0 0.3 0.3 {}
C {iopin.sym} 20 -880 0 0 {name=p1 lab=inp}
C {iopin.sym} 20 -840 0 0 {name=p2 lab=inn}
C {iopin.sym} 20 -800 0 0 {name=p3 lab=en}
C {iopin.sym} 20 -760 0 0 {name=p4 lab=clk_div}
C {iopin.sym} 20 -720 0 0 {name=p5 lab=clk_out}
C {iopin.sym} 20 -680 0 0 {name=p6 lab=vdd}
C {iopin.sym} 20 -640 0 0 {name=p7 lab=vss}
T {Self-biased amplifier} 200 -880 0 0 0.3 0.3 {}
T {Twice the first cut: at ss, -40 C and 1.14 V with the fast passives the ring ran at 714 MHz with 0.76 V of swing and the first-cut amplifier gave no edge} 200 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -780 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -810 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 -780 0 0 {name=l2 lab=amb}
C {lab_pin.sym} 240 -750 0 0 {name=l3 lab=amb}
C {lab_pin.sym} 240 -780 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -780 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -810 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 400 -780 0 0 {name=l6 lab=amb}
C {lab_pin.sym} 440 -750 0 0 {name=l7 lab=amo}
C {lab_pin.sym} 440 -780 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -640 0 0 {name=M3 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -670 0 0 {name=l9 lab=amb}
C {lab_pin.sym} 200 -640 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 240 -610 0 0 {name=l11 lab=amt}
C {lab_pin.sym} 240 -640 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -640 0 0 {name=M4 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -670 0 0 {name=l13 lab=amo}
C {lab_pin.sym} 400 -640 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 440 -610 0 0 {name=l15 lab=amt}
C {lab_pin.sym} 440 -640 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -500 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -530 0 0 {name=l17 lab=amt}
C {lab_pin.sym} 300 -500 0 0 {name=l18 lab=amb}
C {lab_pin.sym} 340 -470 0 0 {name=l19 lab=ams}
C {lab_pin.sym} 340 -500 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -380 0 0 {name=M6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -410 0 0 {name=l21 lab=ams}
C {lab_pin.sym} 300 -380 0 0 {name=l22 lab=en}
C {lab_pin.sym} 340 -350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 340 -380 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -780 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -810 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 600 -780 0 0 {name=l26 lab=en}
C {lab_pin.sym} 640 -750 0 0 {name=l27 lab=amo}
C {lab_pin.sym} 640 -780 0 0 {name=l28 lab=vdd}
T {Start seed} 200 -300 0 0 0.3 0.3 {}
T {A weak pull-down holds inp low while en is low, so the ring restarts from a defined asymmetric state.} 200 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -500 0 0 {name=M22 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -530 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 600 -500 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 640 -470 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 640 -500 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -380 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -410 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 600 -380 0 0 {name=l34 lab=en}
C {lab_pin.sym} 640 -350 0 0 {name=l35 lab=enb}
C {lab_pin.sym} 640 -380 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -380 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -410 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 800 -380 0 0 {name=l38 lab=en}
C {lab_pin.sym} 840 -350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 840 -380 0 0 {name=l40 lab=vss}
T {Enable gate} 800 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -780 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -810 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 800 -780 0 0 {name=l42 lab=amo}
C {lab_pin.sym} 840 -750 0 0 {name=l43 lab=g1}
C {lab_pin.sym} 840 -780 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -780 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -810 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1000 -780 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1040 -750 0 0 {name=l47 lab=g1}
C {lab_pin.sym} 1040 -780 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -640 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -670 0 0 {name=l49 lab=g1}
C {lab_pin.sym} 900 -640 0 0 {name=l50 lab=amo}
C {lab_pin.sym} 940 -610 0 0 {name=l51 lab=g1s}
C {lab_pin.sym} 940 -640 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -500 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -530 0 0 {name=l53 lab=g1s}
C {lab_pin.sym} 900 -500 0 0 {name=l54 lab=en}
C {lab_pin.sym} 940 -470 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 940 -500 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -780 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -810 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1200 -780 0 0 {name=l58 lab=g1}
C {lab_pin.sym} 1240 -750 0 0 {name=l59 lab=g2}
C {lab_pin.sym} 1240 -780 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -640 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -670 0 0 {name=l61 lab=g2}
C {lab_pin.sym} 1200 -640 0 0 {name=l62 lab=g1}
C {lab_pin.sym} 1240 -610 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1240 -640 0 0 {name=l64 lab=vss}
T {clk_div driver} 1400 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -780 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -810 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1400 -780 0 0 {name=l66 lab=g2}
C {lab_pin.sym} 1440 -750 0 0 {name=l67 lab=d1}
C {lab_pin.sym} 1440 -780 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -640 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -670 0 0 {name=l69 lab=d1}
C {lab_pin.sym} 1400 -640 0 0 {name=l70 lab=g2}
C {lab_pin.sym} 1440 -610 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1440 -640 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -780 0 0 {name=M16 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -810 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1600 -780 0 0 {name=l74 lab=d1}
C {lab_pin.sym} 1640 -750 0 0 {name=l75 lab=clk_div}
C {lab_pin.sym} 1640 -780 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -640 0 0 {name=M17 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -670 0 0 {name=l77 lab=clk_div}
C {lab_pin.sym} 1600 -640 0 0 {name=l78 lab=d1}
C {lab_pin.sym} 1640 -610 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1640 -640 0 0 {name=l80 lab=vss}
T {clk_out driver, 200 fF} 1800 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -780 0 0 {name=M18 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -810 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1800 -780 0 0 {name=l82 lab=g2}
C {lab_pin.sym} 1840 -750 0 0 {name=l83 lab=o1}
C {lab_pin.sym} 1840 -780 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -640 0 0 {name=M19 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -670 0 0 {name=l85 lab=o1}
C {lab_pin.sym} 1800 -640 0 0 {name=l86 lab=g2}
C {lab_pin.sym} 1840 -610 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1840 -640 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -780 0 0 {name=M20 l=0.13u w=36u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -810 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2000 -780 0 0 {name=l90 lab=o1}
C {lab_pin.sym} 2040 -750 0 0 {name=l91 lab=clk_out}
C {lab_pin.sym} 2040 -780 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -640 0 0 {name=M21 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -670 0 0 {name=l93 lab=clk_out}
C {lab_pin.sym} 2000 -640 0 0 {name=l94 lab=o1}
C {lab_pin.sym} 2040 -610 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2040 -640 0 0 {name=l96 lab=vss}
T {Wire loads} 200 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 220 -120 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l97 lab=amb}
C {lab_pin.sym} 220 -90 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 -120 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 -150 0 0 {name=l99 lab=amo}
C {lab_pin.sym} 320 -90 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 -120 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 -150 0 0 {name=l101 lab=amt}
C {lab_pin.sym} 420 -90 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 -120 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 -150 0 0 {name=l103 lab=ams}
C {lab_pin.sym} 520 -90 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 -120 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 -150 0 0 {name=l105 lab=g1}
C {lab_pin.sym} 620 -90 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 -120 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 -150 0 0 {name=l107 lab=g1s}
C {lab_pin.sym} 720 -90 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 -120 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 820 -150 0 0 {name=l109 lab=g2}
C {lab_pin.sym} 820 -90 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 -120 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 920 -150 0 0 {name=l111 lab=d1}
C {lab_pin.sym} 920 -90 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 -120 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 0 {name=l113 lab=o1}
C {lab_pin.sym} 1020 -90 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 -120 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1120 -150 0 0 {name=l115 lab=enb}
C {lab_pin.sym} 1120 -90 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 -120 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1320 -150 0 0 {name=l117 lab=clk_div}
C {lab_pin.sym} 1320 -90 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1420 -120 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 0 {name=l119 lab=clk_out}
C {lab_pin.sym} 1420 -90 0 0 {name=l120 lab=vss}
