v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div2.sch   TSPC divide-by-two with active-low reset} 0 -760 0 0 0.4 0.4 {}
T {Ports} 0 -680 0 0 0.3 0.3 {}
C {iopin.sym} 20 -640 0 0 {name=p1 lab=clk}
C {iopin.sym} 20 -600 0 0 {name=p2 lab=rstb}
C {iopin.sym} 20 -560 0 0 {name=p3 lab=q}
C {iopin.sym} 20 -520 0 0 {name=p4 lab=qb}
C {iopin.sym} 20 -480 0 0 {name=p5 lab=vdd}
C {iopin.sym} 20 -440 0 0 {name=p6 lab=vss}
T {Input latch, a = not z while clk low} 200 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -600 0 0 {name=l2 lab=z}
C {lab_pin.sym} 220 -570 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 220 -600 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -480 0 0 {name=MP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -510 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 180 -480 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 220 -450 0 0 {name=l7 lab=a}
C {lab_pin.sym} 220 -480 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -360 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -390 0 0 {name=l9 lab=a}
C {lab_pin.sym} 180 -360 0 0 {name=l10 lab=z}
C {lab_pin.sym} 220 -330 0 0 {name=l11 lab=n4}
C {lab_pin.sym} 220 -360 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=MN1R l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l13 lab=n4}
C {lab_pin.sym} 180 -240 0 0 {name=l14 lab=rstb}
C {lab_pin.sym} 220 -210 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 -240 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -600 0 0 {name=MP1R l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -630 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 360 -600 0 0 {name=l18 lab=rstb}
C {lab_pin.sym} 400 -570 0 0 {name=l19 lab=a}
C {lab_pin.sym} 400 -600 0 0 {name=l20 lab=vdd}
T {Reset forces a high and z stays high.} 380 -460 0 0 0.2 0.2 {}
T {Release acts only at the next rising clk edge.} 380 -440 0 0 0.2 0.2 {}
T {Precharged stage} 600 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -600 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -630 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 720 -600 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 760 -570 0 0 {name=l23 lab=b}
C {lab_pin.sym} 760 -600 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -480 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -510 0 0 {name=l25 lab=b}
C {lab_pin.sym} 720 -480 0 0 {name=l26 lab=a}
C {lab_pin.sym} 760 -450 0 0 {name=l27 lab=n2}
C {lab_pin.sym} 760 -480 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -360 0 0 {name=MN3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -390 0 0 {name=l29 lab=n2}
C {lab_pin.sym} 720 -360 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 760 -330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 760 -360 0 0 {name=l32 lab=vss}
T {Output latch, z = not b while clk high} 900 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1080 -600 0 0 {name=l34 lab=b}
C {lab_pin.sym} 1120 -570 0 0 {name=l35 lab=z}
C {lab_pin.sym} 1120 -600 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -480 0 0 {name=MN4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -510 0 0 {name=l37 lab=z}
C {lab_pin.sym} 1080 -480 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1120 -450 0 0 {name=l39 lab=n3}
C {lab_pin.sym} 1120 -480 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -360 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -390 0 0 {name=l41 lab=n3}
C {lab_pin.sym} 1080 -360 0 0 {name=l42 lab=b}
C {lab_pin.sym} 1120 -330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1120 -360 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -600 0 0 {name=MP4R l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1260 -600 0 0 {name=l46 lab=rstb}
C {lab_pin.sym} 1300 -570 0 0 {name=l47 lab=z}
C {lab_pin.sym} 1300 -600 0 0 {name=l48 lab=vdd}
T {Static hold of z in reset} 1100 -460 0 0 0.2 0.2 {}
T {for a stopped clock} 1100 -440 0 0 0.2 0.2 {}
T {Output buffers} 1500 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -600 0 0 {name=MPQ l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -630 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1620 -600 0 0 {name=l50 lab=z}
C {lab_pin.sym} 1660 -570 0 0 {name=l51 lab=q}
C {lab_pin.sym} 1660 -600 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -480 0 0 {name=MNQ l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -510 0 0 {name=l53 lab=q}
C {lab_pin.sym} 1620 -480 0 0 {name=l54 lab=z}
C {lab_pin.sym} 1660 -450 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1660 -480 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -600 0 0 {name=MPQB l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -630 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1800 -600 0 0 {name=l58 lab=q}
C {lab_pin.sym} 1840 -570 0 0 {name=l59 lab=qb}
C {lab_pin.sym} 1840 -600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -480 0 0 {name=MNQB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -510 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 1800 -480 0 0 {name=l62 lab=q}
C {lab_pin.sym} 1840 -450 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1840 -480 0 0 {name=l64 lab=vss}
T {Wire loads} 200 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 220 40 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 220 10 0 0 {name=l65 lab=a}
C {lab_pin.sym} 220 70 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 340 40 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 340 10 0 0 {name=l67 lab=b}
C {lab_pin.sym} 340 70 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 40 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 460 10 0 0 {name=l69 lab=z}
C {lab_pin.sym} 460 70 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 40 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 580 10 0 0 {name=l71 lab=q}
C {lab_pin.sym} 580 70 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 40 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 10 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 700 70 0 0 {name=l74 lab=vss}
