v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_bias.sch   control current, tail and load bias} 0 -1000 0 0 0.4 0.4 {}
T {Ports} 0 -920 0 0 0.3 0.3 {}
C {iopin.sym} 20 -880 0 0 {name=p1 lab=vctrl}
C {iopin.sym} 20 -840 0 0 {name=p2 lab=vbp}
C {iopin.sym} 20 -800 0 0 {name=p3 lab=vbn}
C {iopin.sym} 20 -760 0 0 {name=p4 lab=ibias}
C {iopin.sym} 20 -720 0 0 {name=p5 lab=en}
C {iopin.sym} 20 -680 0 0 {name=p6 lab=kick}
C {iopin.sym} 20 -640 0 0 {name=p7 lab=vdd}
C {iopin.sym} 20 -600 0 0 {name=p8 lab=vss}
T {Enable logic} 200 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -780 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -810 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 -780 0 0 {name=l2 lab=en}
C {lab_pin.sym} 240 -750 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 240 -780 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -660 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -690 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 200 -660 0 0 {name=l6 lab=en}
C {lab_pin.sym} 240 -630 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 240 -660 0 0 {name=l8 lab=vss}
T {Reference input} 400 -880 0 0 0.3 0.3 {}
T {wide switch, keeps the bias mirror out of triode} 460 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -780 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -810 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 400 -780 0 0 {name=l10 lab=en}
C {lab_pin.sym} 440 -750 0 0 {name=l11 lab=nref}
C {lab_pin.sym} 440 -780 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -620 0 0 {name=M4 l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -650 0 0 {name=l13 lab=nref}
C {lab_pin.sym} 400 -620 0 0 {name=l14 lab=nref}
C {lab_pin.sym} 440 -590 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 440 -620 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -480 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -510 0 0 {name=l17 lab=nref}
C {lab_pin.sym} 400 -480 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 440 -450 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 440 -480 0 0 {name=l20 lab=vss}
T {Fixed current I0} 620 -880 0 0 0.3 0.3 {}
T {Feeds the I0 mirror below. The reference diode and all its mirrors are 4 um long: a 1 um M6, whose drain follows vdd, let I0 rise 5 % more than ibias from 1.14 V to 1.26 V.} 620 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -480 0 0 {name=M6 l=4u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -510 0 0 {name=l21 lab=p0a}
C {lab_pin.sym} 600 -480 0 0 {name=l22 lab=nfilt}
C {lab_pin.sym} 640 -450 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 640 -480 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -780 0 0 {name=M7 l=4u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -810 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 600 -780 0 0 {name=l26 lab=p0}
C {lab_pin.sym} 640 -750 0 0 {name=l27 lab=p0}
C {lab_pin.sym} 640 -780 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -780 0 0 {name=M8 l=4u w=512u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -810 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 800 -780 0 0 {name=l30 lab=p0f}
C {lab_pin.sym} 840 -750 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 840 -780 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -620 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -650 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 800 -620 0 0 {name=l34 lab=en}
C {lab_pin.sym} 840 -590 0 0 {name=l35 lab=p0}
C {lab_pin.sym} 840 -620 0 0 {name=l36 lab=vdd}
T {Control V-to-I} 1020 -880 0 0 0.3 0.3 {}
T {vctrl against vdd/2} 1020 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -620 0 0 {name=M22 l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -650 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1000 -620 0 0 {name=l38 lab=vctrl}
C {lab_pin.sym} 1040 -590 0 0 {name=l39 lab=vgate}
C {lab_pin.sym} 1040 -620 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -480 0 0 {name=M23 l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -510 0 0 {name=l41 lab=vgate}
C {lab_pin.sym} 1000 -480 0 0 {name=l42 lab=nfilt}
C {lab_pin.sym} 1040 -450 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1040 -480 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -620 0 0 {name=M11 l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -650 0 0 {name=l45 lab=sa}
C {lab_pin.sym} 1200 -620 0 0 {name=l46 lab=vgate}
C {lab_pin.sym} 1240 -590 0 0 {name=l47 lab=vic}
C {lab_pin.sym} 1240 -620 0 0 {name=l48 lab=sa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -480 0 0 {name=M24 l=1u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -510 0 0 {name=l49 lab=vic}
C {lab_pin.sym} 1200 -480 0 0 {name=l50 lab=vic}
C {lab_pin.sym} 1240 -450 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1240 -480 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -480 0 0 {name=M25 l=1u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -510 0 0 {name=l53 lab=pc}
C {lab_pin.sym} 800 -480 0 0 {name=l54 lab=vic}
C {lab_pin.sym} 840 -450 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 840 -480 0 0 {name=l56 lab=vss}
T {Matched followers give the pair its headroom. Wide and at 2 ibias they run in weak inversion and shift by about 0.3 V, so their sinks stay in saturation over the window and the control current no longer flattens at its low end.} 1020 -320 0 0 0.2 0.2 {}
T {vic diode keeps the pair drain low for headroom. M24 and M25 are 1 um long and twice as wide (same gm/I, four times the area) for flicker; M35 and M36 stay 0.5 um, as pc sets the bias pole.} 1220 -400 0 0 0.2 0.2 {}
T {Reference at vdd/2} 2420 -880 0 0 0.3 0.3 {}
T {Half of a supply step reaches the pair, because vref is a divider and vctrl follows vdd.} 2420 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -780 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 -810 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2400 -780 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 2440 -750 0 0 {name=l59 lab=vsw}
C {lab_pin.sym} 2440 -780 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/rppd.sym} 2620 -760 0 0 {name=R1 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2620 -790 0 0 {name=l61 lab=vsw}
C {lab_pin.sym} 2620 -730 0 0 {name=l62 lab=vref}
C {sg13g2_pr/rppd.sym} 2620 -560 0 0 {name=R2 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2620 -590 0 0 {name=l63 lab=vref}
C {lab_pin.sym} 2620 -530 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -620 0 0 {name=M26 l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 -650 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2800 -620 0 0 {name=l66 lab=vref}
C {lab_pin.sym} 2840 -590 0 0 {name=l67 lab=vgref}
C {lab_pin.sym} 2840 -620 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -480 0 0 {name=M27 l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 -510 0 0 {name=l69 lab=vgref}
C {lab_pin.sym} 2800 -480 0 0 {name=l70 lab=nfilt}
C {lab_pin.sym} 2840 -450 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2840 -480 0 0 {name=l72 lab=vss}
T {Degenerated pair and its tail} 3020 -880 0 0 0.3 0.3 {}
T {0.55 k per side, tail 22 ibias. Both drains are used: vbn gets I0 + I(M11) - I(M28), which is I0 at the centre whatever the tail carries, so the tail's supply step (it works near triode) and its noise cancel there. The degeneration keeps the ring's tuning over the window near 1.45 to 1, which the band steps need with 5 % overlap.} 3020 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 -780 0 0 {name=M29 l=0.5u w=176u ng=44 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3040 -810 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 3000 -780 0 0 {name=l74 lab=ptbf}
C {lab_pin.sym} 3040 -750 0 0 {name=l75 lab=ptail}
C {lab_pin.sym} 3040 -780 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 -780 0 0 {name=M30 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3240 -810 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 3200 -780 0 0 {name=l78 lab=ptb}
C {lab_pin.sym} 3240 -750 0 0 {name=l79 lab=ptb}
C {lab_pin.sym} 3240 -780 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 -620 0 0 {name=M31 l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3240 -650 0 0 {name=l81 lab=ptb}
C {lab_pin.sym} 3200 -620 0 0 {name=l82 lab=nfilt}
C {lab_pin.sym} 3240 -590 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 3240 -620 0 0 {name=l84 lab=vss}
C {sg13g2_pr/rppd.sym} 3420 -760 0 0 {name=R3 w=4u l=8.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3420 -790 0 0 {name=l85 lab=ptail}
C {lab_pin.sym} 3420 -730 0 0 {name=l86 lab=sa}
C {sg13g2_pr/rppd.sym} 3620 -760 0 0 {name=R4 w=4u l=8.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3620 -790 0 0 {name=l87 lab=ptail}
C {lab_pin.sym} 3620 -730 0 0 {name=l88 lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 -620 0 0 {name=M28 l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 -650 0 0 {name=l89 lab=sb}
C {lab_pin.sym} 3600 -620 0 0 {name=l90 lab=vgref}
C {lab_pin.sym} 3640 -590 0 0 {name=l91 lab=vic2}
C {lab_pin.sym} 3640 -620 0 0 {name=l92 lab=sb}
T {Tail mirror input} 1420 -880 0 0 0.3 0.3 {}
T {one tail, twice as wide as the first cut for the stage's headroom at ss and -40 C} 1420 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -620 0 0 {name=M12 l=0.5u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -650 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 1400 -620 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 1440 -590 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1440 -620 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -480 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -510 0 0 {name=l97 lab=vbn}
C {lab_pin.sym} 1400 -480 0 0 {name=l98 lab=enb}
C {lab_pin.sym} 1440 -450 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1440 -480 0 0 {name=l100 lab=vss}
T {Replica of two stages} 1620 -880 0 0 0.3 0.3 {}
T {Both replica loads are diode-connected, so vbp sits where a stage output rests at full current.} 1620 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -780 0 0 {name=M14 l=0.26u w=56u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -810 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1600 -780 0 0 {name=l102 lab=vbp}
C {lab_pin.sym} 1640 -750 0 0 {name=l103 lab=vbp}
C {lab_pin.sym} 1640 -780 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -780 0 0 {name=M15 l=0.26u w=56u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -810 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1800 -780 0 0 {name=l106 lab=vbp}
C {lab_pin.sym} 1840 -750 0 0 {name=l107 lab=vbp}
C {lab_pin.sym} 1840 -780 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -620 0 0 {name=M16 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -650 0 0 {name=l109 lab=vbp}
C {lab_pin.sym} 1700 -620 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1740 -590 0 0 {name=l111 lab=rtail}
C {lab_pin.sym} 1740 -620 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -480 0 0 {name=M17 l=0.5u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -510 0 0 {name=l113 lab=rtail}
C {lab_pin.sym} 1700 -480 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 1740 -450 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1740 -480 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -620 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -650 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1900 -620 0 0 {name=l118 lab=en}
C {lab_pin.sym} 1940 -590 0 0 {name=l119 lab=vbp}
C {lab_pin.sym} 1940 -620 0 0 {name=l120 lab=vdd}
T {Start kick} 2020 -880 0 0 0.3 0.3 {}
T {Adds current to vbn so the tails turn on fast} 2020 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -780 0 0 {name=M19 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -810 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2000 -780 0 0 {name=l122 lab=kickb}
C {lab_pin.sym} 2040 -750 0 0 {name=l123 lab=vbn}
C {lab_pin.sym} 2040 -780 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -780 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 -810 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 2200 -780 0 0 {name=l126 lab=kick}
C {lab_pin.sym} 2240 -750 0 0 {name=l127 lab=kickb}
C {lab_pin.sym} 2240 -780 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -660 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -690 0 0 {name=l129 lab=kickb}
C {lab_pin.sym} 2200 -660 0 0 {name=l130 lab=kick}
C {lab_pin.sym} 2240 -630 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2240 -660 0 0 {name=l132 lab=vss}
T {Wire loads} 200 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 220 -200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l133 lab=enb}
C {lab_pin.sym} 220 -170 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 -200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l135 lab=nref}
C {lab_pin.sym} 320 -170 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 -200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l137 lab=p0}
C {lab_pin.sym} 420 -170 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 -200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l139 lab=vsw}
C {lab_pin.sym} 520 -170 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 -200 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l141 lab=vref}
C {lab_pin.sym} 620 -170 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 -200 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l143 lab=vgate}
C {lab_pin.sym} 720 -170 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 -200 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l145 lab=vgref}
C {lab_pin.sym} 820 -170 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 -200 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l147 lab=ptb}
C {lab_pin.sym} 920 -170 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 -200 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l149 lab=ptail}
C {lab_pin.sym} 1020 -170 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 -200 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l151 lab=sa}
C {lab_pin.sym} 1120 -170 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1220 -200 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l153 lab=sb}
C {lab_pin.sym} 1220 -170 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 -200 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l155 lab=vic}
C {lab_pin.sym} 1320 -170 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1420 -200 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l157 lab=vbn}
C {lab_pin.sym} 1420 -170 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 -200 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l159 lab=vbp}
C {lab_pin.sym} 1520 -170 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 -200 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l161 lab=rtail}
C {lab_pin.sym} 1620 -170 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1720 -200 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 0 {name=l163 lab=kickb}
C {lab_pin.sym} 1720 -170 0 0 {name=l164 lab=vss}
T {Reference filter} 200 -1660 0 0 0.3 0.3 {}
T {about 400 k and 5 pF, 80 kHz. kick bypasses each filter. The bypasses are 4 um NMOS, because every filtered node sits near 0.5 V, where a PMOS switch is nearly off at ss and 125 C.} 200 -1620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 -1500 0 0 {name=R5 w=0.5u l=770u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -1530 0 0 {name=l1001 lab=nref}
C {lab_pin.sym} 220 -1470 0 0 {name=l1002 lab=nfilt}
C {sg13g2_pr/cap_cmim.sym} 320 -1500 0 0 {name=C17 model=cap_cmim w=57u l=57u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -1530 0 0 {name=l1003 lab=nfilt}
C {lab_pin.sym} 320 -1470 0 0 {name=l1004 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -1500 0 0 {name=M32 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -1530 0 0 {name=l1005 lab=nref}
C {lab_pin.sym} 400 -1500 0 0 {name=l1006 lab=kick}
C {lab_pin.sym} 440 -1470 0 0 {name=l1007 lab=nfilt}
C {lab_pin.sym} 440 -1500 0 0 {name=l1008 lab=vss}
T {I0 mirror and its gate filter} 700 -1660 0 0 0.3 0.3 {}
T {R6 is short and C18 eight 80 um squares (about 50 k and 100 pF, 30 kHz). M8's gate leaks tens of nA through R6, and kick's bypass clears that offset, so a long R6 woke the ring fast until R6 C18 recovered. The bypass is 32 um to pass the boost below.} 700 -1580 0 0 0.2 0.2 {}
T {I0 = 32 ibias (M6 at 4 ibias, 8 um fingers as in M4), the ring current at the centre of the window. It was 34 ibias while the gate leakage through the long R6 took 2 to 4 % off I0 at fast, and the lowest band at ff and 125 C needs that back. M8 is long and large for low flicker (512 um / 4 um, as it now carries twice the first cut's I0), and only its own noise reaches vbn.} 700 -1620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -1500 0 0 {name=R6 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -1530 0 0 {name=l1009 lab=p0}
C {lab_pin.sym} 720 -1470 0 0 {name=l1010 lab=p0f}
C {sg13g2_pr/cap_cmim.sym} 820 -1500 0 0 {name=C18 model=cap_cmim w=80u l=80u m=8 spiceprefix=X}
C {lab_pin.sym} 820 -1530 0 0 {name=l1011 lab=p0f}
C {lab_pin.sym} 820 -1470 0 0 {name=l1012 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -1500 0 0 {name=M33 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -1530 0 0 {name=l1013 lab=p0f}
C {lab_pin.sym} 900 -1500 0 0 {name=l1014 lab=kick}
C {lab_pin.sym} 940 -1470 0 0 {name=l1015 lab=p0}
C {lab_pin.sym} 940 -1500 0 0 {name=l1016 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -1500 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -1530 0 0 {name=l1017 lab=vdd}
C {lab_pin.sym} 1100 -1500 0 0 {name=l1018 lab=en}
C {lab_pin.sym} 1140 -1470 0 0 {name=l1019 lab=p0f}
C {lab_pin.sym} 1140 -1500 0 0 {name=l1020 lab=vdd}
T {Control current mirror} 1300 -1660 0 0 0.3 0.3 {}
T {kept short, as it sets the pole from vctrl to the ring current; it carries half the tail at the centre} 1300 -1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -1500 0 0 {name=M35 l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -1530 0 0 {name=l1021 lab=vdd}
C {lab_pin.sym} 1300 -1500 0 0 {name=l1022 lab=pc}
C {lab_pin.sym} 1340 -1470 0 0 {name=l1023 lab=pc}
C {lab_pin.sym} 1340 -1500 0 0 {name=l1024 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -1500 0 0 {name=M36 l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -1530 0 0 {name=l1025 lab=vdd}
C {lab_pin.sym} 1500 -1500 0 0 {name=l1026 lab=pc}
C {lab_pin.sym} 1540 -1470 0 0 {name=l1027 lab=vbn}
C {lab_pin.sym} 1540 -1500 0 0 {name=l1028 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -1500 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -1530 0 0 {name=l1029 lab=vdd}
C {lab_pin.sym} 1700 -1500 0 0 {name=l1030 lab=en}
C {lab_pin.sym} 1740 -1470 0 0 {name=l1031 lab=pc}
C {lab_pin.sym} 1740 -1500 0 0 {name=l1032 lab=vdd}
T {Pair tail gate filter} 1900 -1660 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1920 -1500 0 0 {name=R7 w=0.5u l=1540u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -1530 0 0 {name=l1033 lab=ptb}
C {lab_pin.sym} 1920 -1470 0 0 {name=l1034 lab=ptbf}
C {sg13g2_pr/cap_cmim.sym} 2020 -1500 0 0 {name=C22 model=cap_cmim w=57u l=57u m=1 spiceprefix=X}
C {lab_pin.sym} 2020 -1530 0 0 {name=l1035 lab=ptbf}
C {lab_pin.sym} 2020 -1470 0 0 {name=l1036 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -1500 0 0 {name=M38 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -1530 0 0 {name=l1037 lab=ptbf}
C {lab_pin.sym} 2100 -1500 0 0 {name=l1038 lab=kick}
C {lab_pin.sym} 2140 -1470 0 0 {name=l1039 lab=ptb}
C {lab_pin.sym} 2140 -1500 0 0 {name=l1040 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -1500 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -1530 0 0 {name=l1041 lab=vdd}
C {lab_pin.sym} 2300 -1500 0 0 {name=l1042 lab=en}
C {lab_pin.sym} 2340 -1470 0 0 {name=l1043 lab=ptbf}
C {lab_pin.sym} 2340 -1500 0 0 {name=l1044 lab=vdd}
T {vref filter} 2500 -1660 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2520 -1500 0 0 {name=C24 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -1530 0 0 {name=l1045 lab=vref}
C {lab_pin.sym} 2520 -1470 0 0 {name=l1046 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 -1200 0 0 {name=C30 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 -1230 0 0 {name=l1047 lab=nfilt}
C {lab_pin.sym} 200 -1170 0 0 {name=l1048 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 -1200 0 0 {name=C31 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 -1230 0 0 {name=l1049 lab=p0f}
C {lab_pin.sym} 300 -1170 0 0 {name=l1050 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -1200 0 0 {name=C32 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 -1230 0 0 {name=l1051 lab=pc}
C {lab_pin.sym} 400 -1170 0 0 {name=l1052 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 -1200 0 0 {name=C33 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 -1230 0 0 {name=l1053 lab=ptbf}
C {lab_pin.sym} 500 -1170 0 0 {name=l1054 lab=vss}
T {Reference side mirror} 3820 -880 0 0 0.3 0.3 {}
T {M28's current, taken out of vbn through one NMOS mirror, sized as M24 and M25} 3820 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 -480 0 0 {name=M40 l=1u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3840 -510 0 0 {name=l2001 lab=vic2}
C {lab_pin.sym} 3800 -480 0 0 {name=l2002 lab=vic2}
C {lab_pin.sym} 3840 -450 0 0 {name=l2003 lab=vss}
C {lab_pin.sym} 3840 -480 0 0 {name=l2004 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 -480 0 0 {name=M41 l=1u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4040 -510 0 0 {name=l2005 lab=vbn}
C {lab_pin.sym} 4000 -480 0 0 {name=l2006 lab=vic2}
C {lab_pin.sym} 4040 -450 0 0 {name=l2007 lab=vss}
C {lab_pin.sym} 4040 -480 0 0 {name=l2008 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -1200 0 0 {name=C34 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 -1230 0 0 {name=l2009 lab=vic2}
C {lab_pin.sym} 600 -1170 0 0 {name=l2010 lab=vss}
T {Kick boost} 700 -2060 0 0 0.3 0.3 {}
T {Three more M6 and M7 in parallel while kick is high, so the bypass slews C18 from vdd four times faster at the same p0. M42 hangs on nref, as its gate leakage on nfilt would offset R5 too. M46 is a third of M43 and always on, so M6 and M42 see the same drain drop and p0 does not move when the boost ends.} 700 -2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -1900 0 0 {name=M42 l=4u w=384u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -1930 0 0 {name=l1100 lab=p0b}
C {lab_pin.sym} 700 -1900 0 0 {name=l1101 lab=nref}
C {lab_pin.sym} 740 -1870 0 0 {name=l1102 lab=vss}
C {lab_pin.sym} 740 -1900 0 0 {name=l1103 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -1900 0 0 {name=M43 l=0.13u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -1930 0 0 {name=l1104 lab=p0}
C {lab_pin.sym} 900 -1900 0 0 {name=l1105 lab=kick}
C {lab_pin.sym} 940 -1870 0 0 {name=l1106 lab=p0b}
C {lab_pin.sym} 940 -1900 0 0 {name=l1107 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -1900 0 0 {name=M44 l=4u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -1930 0 0 {name=l1108 lab=vdd}
C {lab_pin.sym} 1100 -1900 0 0 {name=l1109 lab=p0}
C {lab_pin.sym} 1140 -1870 0 0 {name=l1110 lab=p0c}
C {lab_pin.sym} 1140 -1900 0 0 {name=l1111 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -1900 0 0 {name=M45 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -1930 0 0 {name=l1112 lab=p0}
C {lab_pin.sym} 1300 -1900 0 0 {name=l1113 lab=kick}
C {lab_pin.sym} 1340 -1870 0 0 {name=l1114 lab=p0c}
C {lab_pin.sym} 1340 -1900 0 0 {name=l1115 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -1900 0 0 {name=M46 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -1930 0 0 {name=l1116 lab=p0}
C {lab_pin.sym} 1500 -1900 0 0 {name=l1117 lab=vdd}
C {lab_pin.sym} 1540 -1870 0 0 {name=l1118 lab=p0a}
C {lab_pin.sym} 1540 -1900 0 0 {name=l1119 lab=vss}
