v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_replica.sch   complementary-input OTA for the replica loop} 0 -1400 0 0 0.4 0.4 {}
T {Ports} 0 -1320 0 0 0.3 0.3 {}
C {iopin.sym} 20 -1280 0 0 {name=p1 lab=inp}
C {iopin.sym} 20 -1240 0 0 {name=p2 lab=inm}
C {iopin.sym} 20 -1200 0 0 {name=p3 lab=out}
C {iopin.sym} 20 -1160 0 0 {name=p4 lab=ibias}
C {iopin.sym} 20 -1120 0 0 {name=p5 lab=en}
C {iopin.sym} 20 -1080 0 0 {name=p6 lab=vdd}
C {iopin.sym} 20 -1040 0 0 {name=p7 lab=vss}
T {Enable and bias} 300 -1290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -1220 0 0 {name=MENn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -1250 0 0 {name=l1 lab=enb}
C {lab_pin.sym} 320 -1220 0 0 {name=l2 lab=en}
C {lab_pin.sym} 360 -1190 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 360 -1220 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -1220 0 0 {name=MENp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -1190 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 500 -1220 0 0 {name=l6 lab=en}
C {lab_pin.sym} 540 -1250 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 -1220 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -1220 0 0 {name=MB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -1250 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 680 -1220 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 720 -1190 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 720 -1220 0 0 {name=l12 lab=vss}
T {5 uA diode} 660 -1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -1220 0 0 {name=MBoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -1250 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 860 -1220 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 900 -1190 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 900 -1220 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -1220 0 0 {name=MTN l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -1250 0 0 {name=l17 lab=tn}
C {lab_pin.sym} 1040 -1220 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1080 -1190 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1080 -1220 0 0 {name=l20 lab=vss}
T {NMOS tail 2.5 uA} 1020 -1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -1220 0 0 {name=MPBN l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -1250 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 1220 -1220 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1260 -1190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1260 -1220 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -1220 0 0 {name=MPBD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -1190 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 1400 -1220 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 1440 -1250 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1440 -1220 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1220 0 0 {name=MPBoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1190 0 0 {name=l29 lab=pb}
C {lab_pin.sym} 1580 -1220 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1620 -1250 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1620 -1220 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -1220 0 0 {name=MTP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -1190 0 0 {name=l33 lab=tp}
C {lab_pin.sym} 1760 -1220 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 1800 -1250 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1800 -1220 0 0 {name=l36 lab=vdd}
T {PMOS tail 2.5 uA} 1740 -1130 0 0 0.2 0.2 {}
T {NMOS input half} 300 -1030 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -960 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -990 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 320 -960 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 360 -930 0 0 {name=l39 lab=tn}
C {lab_pin.sym} 360 -960 0 0 {name=l40 lab=vss}
T {short L keeps vgs high for a low output} 300 -870 0 0 0.2 0.2 {}
T {Offset cost: each mV between vrep and vcref moves the sink current by 0.013 to 0.037 %,} 300 -845 0 0 0.12 0.12 {}
T {so 10 mV of pair offset is 0.2 to 0.4 % of up/dn mismatch at codes 0 and 7 over the window} 300 -830 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -960 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -990 0 0 {name=l41 lab=out}
C {lab_pin.sym} 500 -960 0 0 {name=l42 lab=inm}
C {lab_pin.sym} 540 -930 0 0 {name=l43 lab=tn}
C {lab_pin.sym} 540 -960 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -960 0 0 {name=MP3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -930 0 0 {name=l45 lab=d1}
C {lab_pin.sym} 680 -960 0 0 {name=l46 lab=d1}
C {lab_pin.sym} 720 -990 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 720 -960 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -960 0 0 {name=MP4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -930 0 0 {name=l49 lab=out}
C {lab_pin.sym} 860 -960 0 0 {name=l50 lab=d1}
C {lab_pin.sym} 900 -990 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 900 -960 0 0 {name=l52 lab=vdd}
T {PMOS input half} 300 -770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -700 0 0 {name=MP1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -670 0 0 {name=l53 lab=e1}
C {lab_pin.sym} 320 -700 0 0 {name=l54 lab=inp}
C {lab_pin.sym} 360 -730 0 0 {name=l55 lab=tp}
C {lab_pin.sym} 360 -700 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -700 0 0 {name=MP2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -670 0 0 {name=l57 lab=out}
C {lab_pin.sym} 500 -700 0 0 {name=l58 lab=inm}
C {lab_pin.sym} 540 -730 0 0 {name=l59 lab=tp}
C {lab_pin.sym} 540 -700 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -700 0 0 {name=MN3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -730 0 0 {name=l61 lab=e1}
C {lab_pin.sym} 680 -700 0 0 {name=l62 lab=e1}
C {lab_pin.sym} 720 -670 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 720 -700 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -700 0 0 {name=MN4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -730 0 0 {name=l65 lab=out}
C {lab_pin.sym} 860 -700 0 0 {name=l66 lab=e1}
C {lab_pin.sym} 900 -670 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 900 -700 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -700 0 0 {name=MOff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -730 0 0 {name=l69 lab=out}
C {lab_pin.sym} 1040 -700 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 1080 -670 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1080 -700 0 0 {name=l72 lab=vss}
T {parks out low} 1020 -610 0 0 0.2 0.2 {}
