v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preset.sch   T-switch preset of vcref to vmid} 0 -1400 0 0 0.4 0.4 {}
T {Ports} 0 -1320 0 0 0.3 0.3 {}
C {iopin.sym} 20 -1280 0 0 {name=p1 lab=vmid}
C {iopin.sym} 20 -1240 0 0 {name=p2 lab=vcref}
C {iopin.sym} 20 -1200 0 0 {name=p3 lab=vdump}
C {iopin.sym} 20 -1160 0 0 {name=p4 lab=preset}
C {iopin.sym} 20 -1120 0 0 {name=p5 lab=presetb}
C {iopin.sym} 20 -1080 0 0 {name=p6 lab=vdd}
C {iopin.sym} 20 -1040 0 0 {name=p7 lab=vss}
T {Series gates} 300 -1290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -1220 0 0 {name=MN1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -1250 0 0 {name=l1 lab=mid}
C {lab_pin.sym} 320 -1220 0 0 {name=l2 lab=preset}
C {lab_pin.sym} 360 -1190 0 0 {name=l3 lab=vmid}
C {lab_pin.sym} 360 -1220 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -1220 0 0 {name=MP1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -1190 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 500 -1220 0 0 {name=l6 lab=presetb}
C {lab_pin.sym} 540 -1250 0 0 {name=l7 lab=vmid}
C {lab_pin.sym} 540 -1220 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -1220 0 0 {name=MN2 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -1250 0 0 {name=l9 lab=vcref}
C {lab_pin.sym} 680 -1220 0 0 {name=l10 lab=preset}
C {lab_pin.sym} 720 -1190 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 720 -1220 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -1220 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -1190 0 0 {name=l13 lab=vcref}
C {lab_pin.sym} 860 -1220 0 0 {name=l14 lab=presetb}
C {lab_pin.sym} 900 -1250 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 900 -1220 0 0 {name=l16 lab=vdd}
T {MP2 is kept small because its drain junction leaks about 70 pA per um of width at 125 C.} 840 -1130 0 0 0.2 0.2 {}
T {Middle node to vdump when open} 300 -1030 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -960 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -990 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 320 -960 0 0 {name=l18 lab=presetb}
C {lab_pin.sym} 360 -930 0 0 {name=l19 lab=vdump}
C {lab_pin.sym} 360 -960 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -960 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -930 0 0 {name=l21 lab=mid}
C {lab_pin.sym} 500 -960 0 0 {name=l22 lab=preset}
C {lab_pin.sym} 540 -990 0 0 {name=l23 lab=vdump}
C {lab_pin.sym} 540 -960 0 0 {name=l24 lab=vdd}
T {Wire loads} 300 -770 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 340 -700 0 0 {name=Cmid model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 340 -730 0 0 {name=l25 lab=mid}
C {lab_pin.sym} 340 -670 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 -700 0 0 {name=Cvcref model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 -730 0 0 {name=l27 lab=vcref}
C {lab_pin.sym} 520 -670 0 0 {name=l28 lab=vss}
