v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* cap_array.sch  flip-around sampling array, 8 units per side
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {cap_array  flip-around sampling array, 8 units per side} 0 -480 0 0 0.6 0.6 {}
T {Units are 11 x 11 um MIM (about 0.25 pF), matched across groups and sides.
Bottom plates face the switches, top plates the summing nodes.
Plate loads are estimated wire loads, 8 fF to substrate a unit.} 0 -420 0 0 0.3 0.3 {}

C {devices/iopin.sym} 1440 -300 0 0 {name=p1 lab=avss}
C {devices/iopin.sym} 1440 60 0 0 {name=p2 lab=sump}
C {devices/iopin.sym} 1440 660 0 0 {name=p3 lab=sumn}
C {devices/iopin.sym} 200 -200 0 1 {name=p4 lab=bota_p}
C {devices/iopin.sym} 500 -200 0 1 {name=p5 lab=botb_p}
C {devices/iopin.sym} 800 -200 0 1 {name=p6 lab=botc_p}
C {devices/iopin.sym} 1100 -200 0 1 {name=p7 lab=botd_p}
C {devices/iopin.sym} 200 400 0 1 {name=p8 lab=bota_n}
C {devices/iopin.sym} 500 400 0 1 {name=p9 lab=botb_n}
C {devices/iopin.sym} 800 400 0 1 {name=p10 lab=botc_n}
C {devices/iopin.sym} 1100 400 0 1 {name=p11 lab=botd_n}

T {positive side} 0 -260 0 0 0.4 0.4 {layer=4}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CPA1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CPB1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CPC[2:1] model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=CPD[4:1] model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 200 -200 200 -30 {lab=bota_p}
N 500 -200 500 -30 {lab=botb_p}
N 800 -200 800 -30 {lab=botc_p}
N 1100 -200 1100 -30 {lab=botd_p}
N 200 30 200 60 {lab=sump}
N 500 30 500 60 {lab=sump}
N 800 30 800 60 {lab=sump}
N 1100 30 1100 60 {lab=sump}
N 200 60 1440 60 {lab=sump}

C {devices/capa.sym} 320 -90 0 0 {name=C1 m=1 value=8f}
C {devices/capa.sym} 620 -90 0 0 {name=C2 m=1 value=8f}
C {devices/capa.sym} 920 -90 0 0 {name=C3 m=1 value=16f}
C {devices/capa.sym} 1220 -90 0 0 {name=C4 m=1 value=32f}
N 200 -120 320 -120 {lab=bota_p}
N 500 -120 620 -120 {lab=botb_p}
N 800 -120 920 -120 {lab=botc_p}
N 1100 -120 1220 -120 {lab=botd_p}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l1 lab=avss}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l2 lab=avss}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l3 lab=avss}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l4 lab=avss}
T {estimated wire load} 220 -145 0 0 0.2 0.2 {}
T {estimated wire load} 520 -145 0 0 0.2 0.2 {}
T {estimated wire load} 820 -145 0 0 0.2 0.2 {}
T {estimated wire load} 1120 -145 0 0 0.2 0.2 {}
C {devices/capa.sym} 1340 90 0 0 {name=C9 m=1 value=30f}
C {devices/lab_pin.sym} 1340 120 0 1 {name=l5 lab=avss}

T {group a, 1 unit
always feedback, sets gain 8} 140 100 0 0 0.25 0.25 {}
T {group b, 1 unit
feedback below gain 8} 440 100 0 0 0.25 0.25 {}
T {group c, 2 units
feedback at gains 1 and 2} 740 100 0 0 0.25 0.25 {}
T {group d, 4 units
feedback at gain 1} 1040 100 0 0 0.25 0.25 {}
T {estimated wire load,
summing node routing} 1280 140 0 0 0.25 0.25 {}

T {negative side} 0 340 0 0 0.4 0.4 {layer=4}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=CNA1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=CNB1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CNC[2:1] model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=CND[4:1] model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 200 400 200 570 {lab=bota_n}
N 500 400 500 570 {lab=botb_n}
N 800 400 800 570 {lab=botc_n}
N 1100 400 1100 570 {lab=botd_n}
N 200 630 200 660 {lab=sumn}
N 500 630 500 660 {lab=sumn}
N 800 630 800 660 {lab=sumn}
N 1100 630 1100 660 {lab=sumn}
N 200 660 1440 660 {lab=sumn}

C {devices/capa.sym} 320 510 0 0 {name=C5 m=1 value=8f}
C {devices/capa.sym} 620 510 0 0 {name=C6 m=1 value=8f}
C {devices/capa.sym} 920 510 0 0 {name=C7 m=1 value=16f}
C {devices/capa.sym} 1220 510 0 0 {name=C8 m=1 value=32f}
N 200 480 320 480 {lab=bota_n}
N 500 480 620 480 {lab=botb_n}
N 800 480 920 480 {lab=botc_n}
N 1100 480 1220 480 {lab=botd_n}
C {devices/lab_pin.sym} 320 540 0 1 {name=l6 lab=avss}
C {devices/lab_pin.sym} 620 540 0 1 {name=l7 lab=avss}
C {devices/lab_pin.sym} 920 540 0 1 {name=l8 lab=avss}
C {devices/lab_pin.sym} 1220 540 0 1 {name=l9 lab=avss}
T {estimated wire load} 220 455 0 0 0.2 0.2 {}
T {estimated wire load} 520 455 0 0 0.2 0.2 {}
T {estimated wire load} 820 455 0 0 0.2 0.2 {}
T {estimated wire load} 1120 455 0 0 0.2 0.2 {}
C {devices/capa.sym} 1340 690 0 0 {name=C10 m=1 value=30f}
C {devices/lab_pin.sym} 1340 720 0 1 {name=l10 lab=avss}

T {group a, 1 unit} 140 700 0 0 0.25 0.25 {}
T {group b, 1 unit} 440 700 0 0 0.25 0.25 {}
T {group c, 2 units} 740 700 0 0 0.25 0.25 {}
T {group d, 4 units} 1040 700 0 0 0.25 0.25 {}
T {estimated wire load,
summing node routing} 1280 740 0 0 0.25 0.25 {}
