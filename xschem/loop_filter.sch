v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_filter.sch   R1-C1-C2 loop filter returned to vdd} 0 -760 0 0 0.4 0.4 {}
T {Ports} 0 -680 0 0 0.3 0.3 {}
C {iopin.sym} 20 -640 0 0 {name=p1 lab=vctrl}
C {iopin.sym} 20 -600 0 0 {name=p2 lab=vcref}
C {iopin.sym} 20 -560 0 0 {name=p3 lab=vdd}
C {iopin.sym} 20 -520 0 0 {name=p4 lab=vss}
T {R1, zero at fu/5} 200 -680 0 0 0.3 0.3 {}
T {13.2 k: 51 squares of rppd at 1 um width. Raised from 12.0 k to centre the bandwidth of the band-plan ring between 0.7 and 2.0 MHz.} 240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 -560 0 0 {name=R1 w=1e-6 l=51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -590 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 220 -530 0 0 {name=l2 lab=vcref}
T {C1, integrating capacitor} 480 -680 0 0 0.3 0.3 {}
T {71 pF: nine 75 x 70 um cap_cmim, under the 5625 um2 device limit. Raised from seven, because the zero set lower gives the loop its margin at ff and 125 C, where the bandwidth is highest and the bias pole lowest.} 480 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -560 0 0 {name=C1a model=cap_cmim w=75.0e-6 l=70.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -590 0 0 {name=l3 lab=vcref}
C {lab_pin.sym} 480 -530 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 560 -560 0 0 {name=C1b model=cap_cmim w=75.0e-6 l=70.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -590 0 0 {name=l5 lab=vcref}
C {lab_pin.sym} 560 -530 0 0 {name=l6 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 640 -560 0 0 {name=C1c model=cap_cmim w=75.0e-6 l=70.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -590 0 0 {name=l7 lab=vcref}
C {lab_pin.sym} 640 -530 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 720 -560 0 0 {name=C1d model=cap_cmim w=75.0e-6 l=70.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -590 0 0 {name=l9 lab=vcref}
C {lab_pin.sym} 720 -530 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 800 -560 0 0 {name=C1e model=cap_cmim w=75.0e-6 l=70.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -590 0 0 {name=l11 lab=vcref}
C {lab_pin.sym} 800 -530 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 880 -560 0 0 {name=C1f model=cap_cmim w=75.0e-6 l=70.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 -590 0 0 {name=l13 lab=vcref}
C {lab_pin.sym} 880 -530 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 960 -560 0 0 {name=C1g model=cap_cmim w=75.0e-6 l=70.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -590 0 0 {name=l15 lab=vcref}
C {lab_pin.sym} 960 -530 0 0 {name=l16 lab=vdd}
T {C2, ripple pole near 5 MHz} 1100 -680 0 0 0.3 0.3 {}
T {2.3 pF with the pump, vco_bias and wire loads on vctrl. Sized so that the pump pulses while the loop pulls in keep vctrl inside the pump's compliance at fast and 125 C, where band 7 takes about 75 uA. 1.8 pF there let vctrl reach 1.011 V in the model.} 1100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 -560 0 0 {name=C2 model=cap_cmim w=38.0e-6 l=38.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -590 0 0 {name=l20 lab=vctrl}
C {lab_pin.sym} 1120 -530 0 0 {name=l21 lab=vdd}
T {Wire load on the integrating node} 1300 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1320 -560 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1320 -590 0 0 {name=l22 lab=vcref}
C {lab_pin.sym} 1320 -530 0 0 {name=l23 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 -440 0 0 {name=C1h model=cap_cmim w=75.0e-6 l=70.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -470 0 0 {name=l24 lab=vcref}
C {lab_pin.sym} 480 -410 0 0 {name=l25 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 560 -440 0 0 {name=C1i model=cap_cmim w=75.0e-6 l=70.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -470 0 0 {name=l26 lab=vcref}
C {lab_pin.sym} 560 -410 0 0 {name=l27 lab=vdd}
