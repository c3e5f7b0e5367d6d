v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen.sch   bias core, pump unit current and vmid} 0 -1160 0 0 0.4 0.4 {}
T {Ports} 0 -1080 0 0 0.3 0.3 {}
C {ipin.sym} 20 -1040 0 0 {name=p1 lab=en}
C {opin.sym} 20 -1000 0 0 {name=p2 lab=ibias_pump}
C {opin.sym} 20 -960 0 0 {name=p3 lab=ibias_rep}
C {opin.sym} 20 -920 0 0 {name=p4 lab=ibias_fol}
C {opin.sym} 20 -880 0 0 {name=p5 lab=ibias_vco}
C {opin.sym} 20 -840 0 0 {name=p6 lab=vmid}
C {iopin.sym} 20 -800 0 0 {name=p7 lab=vdd}
C {iopin.sym} 20 -760 0 0 {name=p8 lab=vss}
T {Beta-multiplier core} 300 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1000 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1030 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 280 -1000 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 320 -970 0 1 {name=l3 lab=pg}
C {lab_pin.sym} 320 -1000 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -1000 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -1030 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 440 -1000 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 480 -970 0 1 {name=l7 lab=ng}
C {lab_pin.sym} 480 -1000 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -840 0 0 {name=MN2 l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -870 0 1 {name=l9 lab=pg}
C {lab_pin.sym} 280 -840 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 320 -810 0 1 {name=l11 lab=nr}
C {lab_pin.sym} 320 -840 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -840 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -870 0 1 {name=l13 lab=ng}
C {lab_pin.sym} 440 -840 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 480 -810 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 480 -840 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 300 -700 0 0 {name=R1 w=1e-6 l=167e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -730 0 0 {name=l17 lab=nr}
C {lab_pin.sym} 300 -670 0 0 {name=l18 lab=vss}
T {43.0 k, 2.5 uA a branch} 360 -700 0 0 0.2 0.2 {}
T {8x MN1} 280 -790 0 0 0.2 0.2 {}
T {long L for matching} 280 -950 0 0 0.2 0.2 {}
T {Start-up} 700 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1000 0 0 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -1030 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 680 -1000 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 720 -970 0 1 {name=l21 lab=st}
C {lab_pin.sym} 720 -1000 0 1 {name=l22 lab=vdd}
T {weak pull-up, under 0.5 uA} 760 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -840 0 0 {name=MS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -870 0 1 {name=l23 lab=st}
C {lab_pin.sym} 680 -840 0 0 {name=l24 lab=ng}
C {lab_pin.sym} 720 -810 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 720 -840 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -840 0 0 {name=MS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -870 0 1 {name=l27 lab=pg}
C {lab_pin.sym} 880 -840 0 0 {name=l28 lab=st}
C {lab_pin.sym} 920 -810 0 1 {name=l29 lab=ng}
C {lab_pin.sym} 920 -840 0 1 {name=l30 lab=vss}
T {kick from pg into ng} 960 -860 0 0 0.2 0.2 {}
T {MS3 injects current until ng rises and MS2 pulls st low.} 680 -550 0 0 0.2 0.2 {}
T {Enable inverter} 1200 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1000 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1180 -1000 0 0 {name=l32 lab=en}
C {lab_pin.sym} 1220 -970 0 1 {name=l33 lab=enb}
C {lab_pin.sym} 1220 -1000 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -840 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -870 0 1 {name=l35 lab=enb}
C {lab_pin.sym} 1180 -840 0 0 {name=l36 lab=en}
C {lab_pin.sym} 1220 -810 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1220 -840 0 1 {name=l38 lab=vss}
T {Output mirrors} 1500 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -1000 0 0 {name=MO1 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -1030 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1480 -1000 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 1520 -970 0 1 {name=l41 lab=ibias_fol}
C {lab_pin.sym} 1520 -1000 0 1 {name=l42 lab=vdd}
T {units of MP1: fol 2, rep 2} 1480 -940 0 0 0.2 0.2 {}
T {ibias_fol has no switch because the follower holds vdump in standby.} 1480 -550 0 0 0.2 0.2 {}
T {drain switches, off with en low} 1680 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1000 0 0 {name=MO2 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -1030 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1680 -1000 0 0 {name=l44 lab=pg}
C {lab_pin.sym} 1720 -970 0 1 {name=l45 lab=drep}
C {lab_pin.sym} 1720 -1000 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -840 0 0 {name=MW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -870 0 1 {name=l47 lab=drep}
C {lab_pin.sym} 1680 -840 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 1720 -810 0 1 {name=l49 lab=ibias_rep}
C {lab_pin.sym} 1720 -840 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -1000 0 0 {name=MT2 l=0.52u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -1030 0 1 {name=l51 lab=su2}
C {lab_pin.sym} 1880 -1000 0 0 {name=l52 lab=rep}
C {lab_pin.sym} 1920 -970 0 1 {name=l53 lab=dvco}
C {lab_pin.sym} 1920 -1000 0 1 {name=l54 lab=su2}
C {sg13g2_pr/rsil.sym} 2060 -1000 0 0 {name=R7 w=0.5e-6 l=715e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 -1030 0 0 {name=l300 lab=vdd}
C {lab_pin.sym} 2060 -970 0 0 {name=l301 lab=su2}
T {ibias_vco from the replica overdrive, as Iu but 4x wide and at twice the length} 1880 -1260 0 0 0.2 0.2 {}
T {A beta-multiplier copy ran 1.39x higher at ff than at ss (125 C), which the ring's band span could not cover.} 1880 -1220 0 0 0.2 0.2 {}
T {10 k of rsil, 25 uA at typical. rsil rises about 3100 ppm/K, so ibias_vco falls a little with temperature and offsets the ring, which runs faster hot at a fixed current; with rppd the cold slow ring missed 480 MHz.} 2100 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -840 0 0 {name=MW3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8 um switch: its drop is what kept MT2 out of saturation at ss, -40 C and 1.14 V} 1960 -780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -870 0 1 {name=l55 lab=dvco}
C {lab_pin.sym} 1880 -840 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 1920 -810 0 1 {name=l57 lab=ibias_vco}
C {lab_pin.sym} 1920 -840 0 1 {name=l58 lab=vdd}
T {Replica load and pump unit current} 2200 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1000 0 0 {name=MR1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -1030 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2180 -1000 0 0 {name=l60 lab=rep}
C {lab_pin.sym} 2220 -970 0 1 {name=l61 lab=rep}
C {lab_pin.sym} 2220 -1000 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -1000 0 0 {name=MR2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 -1030 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2330 -1000 0 0 {name=l64 lab=rep}
C {lab_pin.sym} 2370 -970 0 1 {name=l65 lab=rep}
C {lab_pin.sym} 2370 -1000 0 1 {name=l66 lab=vdd}
T {ring load (two 14u / 0.13u) at 1/34} 2180 -950 0 0 0.2 0.2 {}
T {20 uA, a 673 uA stage tail / 34} 2180 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -840 0 0 {name=MW4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -870 0 1 {name=l67 lab=rep}
C {lab_pin.sym} 2180 -840 0 0 {name=l68 lab=en}
C {lab_pin.sym} 2220 -810 0 1 {name=l69 lab=dsink}
C {lab_pin.sym} 2220 -840 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -680 0 0 {name=MK1 l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -710 0 1 {name=l71 lab=dsink}
C {lab_pin.sym} 2180 -680 0 0 {name=l72 lab=ng}
C {lab_pin.sym} 2220 -650 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2220 -680 0 1 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 2600 -1000 0 0 {name=R2 w=1e-6 l=147.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -1030 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2600 -970 0 0 {name=l76 lab=sr}
C {sg13g2_pr/rsil.sym} 2800 -1000 0 0 {name=R8 w=0.5e-6 l=1175.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -1030 0 0 {name=l304 lab=sr}
C {lab_pin.sym} 2800 -970 0 0 {name=l305 lab=su}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -840 0 0 {name=MT1 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -870 0 1 {name=l77 lab=su}
C {lab_pin.sym} 2580 -840 0 0 {name=l78 lab=rep}
C {lab_pin.sym} 2620 -810 0 1 {name=l79 lab=dpump}
C {lab_pin.sym} 2620 -840 0 1 {name=l80 lab=su}
T {body on source, 0.26u for more corner swing} 2660 -860 0 0 0.2 0.2 {}
T {38.4 k} 2660 -1000 0 0 0.2 0.2 {}
T {16.5 k of rsil, three tenths of the degeneration at typical. Its 3100 ppm/K moves the pump unit current 4 to 7 % down at 125 C and up at -40 C against rppd alone, so the loop bandwidth moves less with temperature.} 2840 -1000 0 0 0.2 0.2 {}
T {Iu is the replica overdrive over R2, so it falls as the ring speeds up.} 2180 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -680 0 0 {name=MW5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -710 0 1 {name=l81 lab=dpump}
C {lab_pin.sym} 2580 -680 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 2620 -650 0 1 {name=l83 lab=ibias_pump}
C {lab_pin.sym} 2620 -680 0 1 {name=l84 lab=vdd}
T {vmid buffer} 3100 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3100 -1000 0 0 {name=R3 w=0.5e-6 l=600e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 -1030 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 3100 -970 0 0 {name=l86 lab=vdiv}
C {sg13g2_pr/rppd.sym} 3100 -840 0 0 {name=R4 w=0.5e-6 l=600e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 -870 0 0 {name=l87 lab=vdiv}
C {lab_pin.sym} 3100 -810 0 0 {name=l88 lab=vss}
T {304 k halves, vmid in standby} 3060 -760 0 0 0.2 0.2 {}
T {24.7 k halves} 3240 -700 0 0 0.2 0.2 {}
T {1 pF} 3320 -790 0 0 0.2 0.2 {}
T {2.5 uA chain} 3430 -350 0 0 0.2 0.2 {}
T {class-AB output, 6x and 8x the chain} 3680 -630 0 0 0.2 0.2 {}
T {The NMOS output is 6x, not 8x, to centre vmid within 3 mV at typical, slow and fast.} 3680 -550 0 0 0.2 0.2 {}
T {off in standby} 3880 -630 0 0 0.2 0.2 {}
T {vdiv to vmid in standby} 4080 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -1100 0 0 {name=MW12 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -1130 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 3180 -1100 0 0 {name=l90 lab=enb}
C {lab_pin.sym} 3220 -1070 0 1 {name=l91 lab=ta}
C {lab_pin.sym} 3220 -1100 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/rppd.sym} 3220 -990 0 0 {name=R5 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3220 -1020 0 0 {name=l93 lab=ta}
C {lab_pin.sym} 3220 -960 0 0 {name=l94 lab=vdiv}
C {sg13g2_pr/rppd.sym} 3220 -850 0 0 {name=R6 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3220 -880 0 0 {name=l95 lab=vdiv}
C {lab_pin.sym} 3220 -820 0 0 {name=l96 lab=tb}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -740 0 0 {name=MW13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -770 0 1 {name=l97 lab=tb}
C {lab_pin.sym} 3180 -740 0 0 {name=l98 lab=en}
C {lab_pin.sym} 3220 -710 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 3220 -740 0 1 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3300 -840 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -870 0 0 {name=l101 lab=vdiv}
C {lab_pin.sym} 3300 -810 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 -1100 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3470 -1130 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 3430 -1100 0 0 {name=l104 lab=pg}
C {lab_pin.sym} 3470 -1070 0 1 {name=l105 lab=dgn}
C {lab_pin.sym} 3470 -1100 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 -960 0 0 {name=MW6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3470 -990 0 1 {name=l107 lab=dgn}
C {lab_pin.sym} 3430 -960 0 0 {name=l108 lab=enb}
C {lab_pin.sym} 3470 -930 0 1 {name=l109 lab=gn}
C {lab_pin.sym} 3470 -960 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -820 0 0 {name=MB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 -850 0 1 {name=l111 lab=gn}
C {lab_pin.sym} 3430 -820 0 0 {name=l112 lab=gn}
C {lab_pin.sym} 3470 -790 0 1 {name=l113 lab=vdiv}
C {lab_pin.sym} 3470 -820 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 -680 0 0 {name=MB3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3470 -710 0 1 {name=l115 lab=vdiv}
C {lab_pin.sym} 3430 -680 0 0 {name=l116 lab=gp}
C {lab_pin.sym} 3470 -650 0 1 {name=l117 lab=gp}
C {lab_pin.sym} 3470 -680 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -540 0 0 {name=MW7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 -570 0 1 {name=l119 lab=gp}
C {lab_pin.sym} 3430 -540 0 0 {name=l120 lab=en}
C {lab_pin.sym} 3470 -510 0 1 {name=l121 lab=dgp}
C {lab_pin.sym} 3470 -540 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -400 0 0 {name=MB4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 -430 0 1 {name=l123 lab=dgp}
C {lab_pin.sym} 3430 -400 0 0 {name=l124 lab=ng}
C {lab_pin.sym} 3470 -370 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 3470 -400 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -820 0 0 {name=MB5 l=0.5u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -850 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 3680 -820 0 0 {name=l128 lab=gn}
C {lab_pin.sym} 3720 -790 0 1 {name=l129 lab=vmid}
C {lab_pin.sym} 3720 -820 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -680 0 0 {name=MB6 l=0.13u w=16u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -710 0 1 {name=l131 lab=vmid}
C {lab_pin.sym} 3680 -680 0 0 {name=l132 lab=gp}
C {lab_pin.sym} 3720 -650 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 3720 -680 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -820 0 0 {name=MW8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -850 0 1 {name=l135 lab=gn}
C {lab_pin.sym} 3880 -820 0 0 {name=l136 lab=enb}
C {lab_pin.sym} 3920 -790 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 3920 -820 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -680 0 0 {name=MW9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -710 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 3880 -680 0 0 {name=l140 lab=en}
C {lab_pin.sym} 3920 -650 0 1 {name=l141 lab=gp}
C {lab_pin.sym} 3920 -680 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -820 0 0 {name=MW10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -850 0 1 {name=l143 lab=vdiv}
C {lab_pin.sym} 4080 -820 0 0 {name=l144 lab=enb}
C {lab_pin.sym} 4120 -790 0 1 {name=l145 lab=vmid}
C {lab_pin.sym} 4120 -820 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -680 0 0 {name=MW11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -710 0 1 {name=l147 lab=vdiv}
C {lab_pin.sym} 4080 -680 0 0 {name=l148 lab=en}
C {lab_pin.sym} 4120 -650 0 1 {name=l149 lab=vmid}
C {lab_pin.sym} 4120 -680 0 1 {name=l150 lab=vdd}
T {Wire loads} 300 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 300 -200 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l151 lab=pg}
C {lab_pin.sym} 300 -170 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -200 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l153 lab=ng}
C {lab_pin.sym} 400 -170 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 -200 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l155 lab=nr}
C {lab_pin.sym} 500 -170 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -200 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l157 lab=st}
C {lab_pin.sym} 600 -170 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -200 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l159 lab=enb}
C {lab_pin.sym} 700 -170 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 -200 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l161 lab=drep}
C {lab_pin.sym} 800 -170 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 -200 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l163 lab=dvco}
C {lab_pin.sym} 900 -170 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 -200 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l165 lab=rep}
C {lab_pin.sym} 1000 -170 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -200 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l167 lab=dsink}
C {lab_pin.sym} 1100 -170 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -200 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 0 {name=l169 lab=su}
C {lab_pin.sym} 1200 -170 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -200 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l171 lab=dpump}
C {lab_pin.sym} 1300 -170 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -200 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 0 {name=l173 lab=vdiv}
C {lab_pin.sym} 1400 -170 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -200 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 0 {name=l175 lab=ta}
C {lab_pin.sym} 1500 -170 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -200 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=l177 lab=tb}
C {lab_pin.sym} 1600 -170 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -200 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 0 {name=l179 lab=dgn}
C {lab_pin.sym} 1700 -170 0 0 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 -200 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 0 {name=l181 lab=gn}
C {lab_pin.sym} 1800 -170 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -200 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 -230 0 0 {name=l183 lab=gp}
C {lab_pin.sym} 1900 -170 0 0 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -200 0 0 {name=CW18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 -230 0 0 {name=l185 lab=dgp}
C {lab_pin.sym} 2000 -170 0 0 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -200 0 0 {name=CW19 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 -230 0 0 {name=l187 lab=ibias_pump}
C {lab_pin.sym} 2100 -170 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 -200 0 0 {name=CW20 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2200 -230 0 0 {name=l189 lab=ibias_rep}
C {lab_pin.sym} 2200 -170 0 0 {name=l190 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 -200 0 0 {name=CW21 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2300 -230 0 0 {name=l191 lab=ibias_fol}
C {lab_pin.sym} 2300 -170 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 -200 0 0 {name=CW22 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 -230 0 0 {name=l193 lab=ibias_vco}
C {lab_pin.sym} 2400 -170 0 0 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 -200 0 0 {name=CW23 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2500 -230 0 0 {name=l195 lab=vmid}
C {lab_pin.sym} 2500 -170 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 -200 0 0 {name=CW24 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 -230 0 0 {name=l302 lab=su2}
C {lab_pin.sym} 2600 -170 0 0 {name=l303 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 -200 0 0 {name=CW25 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2700 -230 0 0 {name=l306 lab=sr}
C {lab_pin.sym} 2700 -170 0 0 {name=l307 lab=vss}
