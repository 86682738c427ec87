v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 20 -860 1980 -860 {}
L 4 20 -780 1980 -780 {}
T {ota_core.sch  folded-cascode OTA with kicked tail and sinks} 40 -840 0 0 0.6 0.6 {}
T {MOS bulks are set by the body attribute, avss for NMOS and avdd for PMOS.} 40 -740 0 0 0.3 0.3 {layer=8}

C {devices/iopin.sym} 100 -600 0 1 {name=port1 lab=avdd}
N 100 -600 460 -600 {lab=avdd}
N 460 -600 700 -600 {lab=avdd}
N 700 -600 1300 -600 {lab=avdd}
N 1300 -600 1540 -600 {lab=avdd}
C {devices/iopin.sym} 100 -80 0 1 {name=port2 lab=avss}
N 100 -80 200 -80 {lab=avss}
N 200 -80 360 -80 {lab=avss}
N 360 -80 500 -80 {lab=avss}
N 500 -80 560 -80 {lab=avss}
N 560 -80 700 -80 {lab=avss}
N 700 -80 1000 -80 {lab=avss}
N 1000 -80 1300 -80 {lab=avss}
N 1300 -80 1440 -80 {lab=avss}
N 1440 -80 1500 -80 {lab=avss}
N 1500 -80 1640 -80 {lab=avss}
N 1640 -80 1800 -80 {lab=avss}

T {folding sources} 100 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} 440 -520 0 0 {name=MS1B model=pfet_01v8 W=160 L=3 nf=8 mult=1 body=avdd spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 680 -520 0 0 {name=MS1A model=pfet_01v8 W=1080 L=3 nf=54 mult=1 body=avdd spiceprefix=X}
N 460 -600 460 -550 {lab=avdd}
N 700 -600 700 -550 {lab=avdd}
C {devices/iopin.sym} 420 -520 0 1 {name=port8 lab=vctl}
C {devices/lab_pin.sym} 660 -520 0 0 {name=l1 lab=bp1}
T {CMFB share, 4 units matched
to bp1, so hold leaves
no imbalance} 300 -660 0 0 0.25 0.25 {layer=8}
T {fixed share, 27 units, 310 uA with MS1B,
1.2 times the largest amplify tail
(fast corner, gains 2 and 8)} 600 -660 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/pfet3_01v8.sym} 1320 -520 0 1 {name=MS2A model=pfet_01v8 W=1080 L=3 nf=54 mult=1 body=avdd spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 -520 0 1 {name=MS2B model=pfet_01v8 W=160 L=3 nf=8 mult=1 body=avdd spiceprefix=X}
N 1300 -600 1300 -550 {lab=avdd}
N 1540 -600 1540 -550 {lab=avdd}
C {devices/iopin.sym} 1340 -520 0 0 {name=port7 lab=bp1}
C {devices/lab_pin.sym} 1580 -520 0 1 {name=l2 lab=vctl}
T {matched to MS1A and MS1B} 1340 -660 0 0 0.25 0.25 {layer=8}

N 460 -490 460 -460 {lab=fold1}
N 460 -460 700 -460 {lab=fold1}
N 700 -490 700 -460 {lab=fold1}
N 700 -460 860 -460 {lab=fold1}
N 700 -460 700 -430 {lab=fold1}
C {devices/lab_wire.sym} 620 -460 0 0 {name=l3 lab=fold1}

N 1540 -490 1540 -460 {lab=fold2}
N 1300 -460 1540 -460 {lab=fold2}
N 1300 -490 1300 -460 {lab=fold2}
N 1140 -460 1300 -460 {lab=fold2}
N 1300 -460 1300 -430 {lab=fold2}
C {devices/lab_wire.sym} 1420 -460 0 0 {name=l5 lab=fold2}

T {PMOS cascodes} 100 -450 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} 680 -400 0 0 {name=MPC1 model=pfet_01v8 W=312 L=0.6 nf=26 mult=1 body=avdd spiceprefix=X}
C {devices/iopin.sym} 660 -400 0 1 {name=port9 lab=bp2}
N 700 -370 700 -340 {lab=outn}
C {sky130_fd_pr/pfet3_01v8.sym} 1320 -400 0 1 {name=MPC2 model=pfet_01v8 W=312 L=0.6 nf=26 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 1340 -400 0 1 {name=l7 lab=bp2}
N 1300 -370 1300 -340 {lab=outp}
T {L 0.6 um keeps the
folding pole above 5x
the gain-1 crossover,
Vds,sat near 0.13 V at
200 uA at slow_hot} 1400 -445 0 0 0.25 0.25 {layer=8}

T {output, negative side} 100 -380 0 0 0.4 0.4 {}
C {devices/iopin.sym} 100 -340 0 1 {name=port6 lab=outn}
N 100 -340 200 -340 {lab=outn}
N 200 -340 360 -340 {lab=outn}
N 360 -340 560 -340 {lab=outn}
N 560 -340 700 -340 {lab=outn}
N 700 -340 700 -310 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -310 2 0 {name=CX2 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
N 360 -280 360 -265 {lab=cxn}
N 360 -265 360 -250 {lab=cxn}
C {devices/lab_pin.sym} 360 -265 0 1 {name=l8 lab=cxn}
C {sky130_fd_pr/nfet3_01v8.sym} 380 -220 0 1 {name=MCX2 model=nfet_01v8 W=10 L=0.15 nf=2 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 400 -220 0 1 {name=l9 lab=cx}
N 360 -190 360 -80 {lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -310 2 0 {name=CC2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N 560 -280 560 -80 {lab=avss}

C {sky130_fd_pr/nfet3_01v8.sym} 680 -280 0 0 {name=MNC1 model=nfet_01v8 W=240 L=1 nf=24 mult=1 body=avss spiceprefix=X}
C {devices/iopin.sym} 660 -280 0 1 {name=port10 lab=bn1}
N 700 -250 700 -220 {lab=sink1}
N 700 -220 700 -190 {lab=sink1}
C {devices/lab_wire.sym} 700 -220 0 0 {name=l10 lab=sink1}
C {sky130_fd_pr/nfet3_01v8.sym} 1320 -280 0 1 {name=MNC2 model=nfet_01v8 W=240 L=1 nf=24 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 1340 -280 0 1 {name=l11 lab=bn1}
N 1300 -250 1300 -220 {lab=sink2}
N 1300 -220 1300 -190 {lab=sink2}
C {devices/lab_wire.sym} 1300 -220 0 0 {name=l12 lab=sink2}

C {sky130_fd_pr/nfet3_01v8.sym} 680 -160 0 0 {name=MK1 model=nfet_01v8 W=235.2 L=3 nf=24 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 660 -160 0 0 {name=l13 lab=sinkg}
N 700 -130 700 -80 {lab=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 1320 -160 0 1 {name=MK2 model=nfet_01v8 W=235.2 L=3 nf=24 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 1340 -160 0 1 {name=l14 lab=sinkg}
N 1300 -130 1300 -80 {lab=avss}

C {sky130_fd_pr/nfet3_01v8.sym} 840 -300 0 0 {name=MIN1 model=nfet_01v8 W=160 L=0.5 nf=16 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 -300 0 1 {name=MIN2 model=nfet_01v8 W=160 L=0.5 nf=16 mult=1 body=avss spiceprefix=X}
C {devices/iopin.sym} 820 -300 0 1 {name=port3 lab=inp}
C {devices/iopin.sym} 1180 -300 0 0 {name=port4 lab=inn}
N 860 -460 860 -330 {lab=fold1}
N 1140 -460 1140 -330 {lab=fold2}
N 860 -270 860 -240 {lab=tail}
N 860 -240 1000 -240 {lab=tail}
N 1000 -240 1080 -240 {lab=tail}
N 1080 -240 1140 -240 {lab=tail}
N 1140 -270 1140 -240 {lab=tail}
C {devices/lab_wire.sym} 940 -240 0 0 {name=l15 lab=tail}
T {W x L of 80 um2 for flicker,
weak inversion at gm/Id 21,
MIN2 matched to MIN1} 880 -445 0 0 0.25 0.25 {layer=8}

N 1000 -240 1000 -170 {lab=tail}
C {sky130_fd_pr/nfet3_01v8.sym} 980 -140 0 0 {name=MT model=nfet_01v8 W=160 L=3 nf=16 mult=1 body=avss spiceprefix=X}
N 1000 -110 1000 -80 {lab=avss}
T {MT, 16 units of the line reference,
160 uA, about 1.6 mS per input device
in amplify at slow_hot} 960 -65 0 0 0.25 0.25 {layer=8}
T {MNC1 and MNC2, Vds,sat near 0.11 V at 235 uA
at slow_hot, margin at the 0.41 V low output
MK1 and MK2, 23.5 units of 10 um at L 3 um, the
high Vds,sat lowers their gm and their noise;
the half unit balances the sources in hold} 440 -65 0 0 0.25 0.25 {layer=8}
N 960 -140 920 -140 {lab=tailg}
N 920 -140 920 60 {lab=tailg}

T {output, positive side} 1660 -380 0 0 0.4 0.4 {}
N 1300 -340 1440 -340 {lab=outp}
N 1440 -340 1640 -340 {lab=outp}
N 1640 -340 1800 -340 {lab=outp}
N 1800 -340 1900 -340 {lab=outp}
N 1300 -340 1300 -310 {lab=outp}
C {devices/iopin.sym} 1900 -340 0 0 {name=port5 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -310 2 1 {name=CC1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N 1440 -280 1440 -80 {lab=avss}
C {devices/lab_pin.sym} 1640 -265 0 0 {name=l17 lab=cxp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -310 2 1 {name=CX1 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
N 1640 -280 1640 -265 {lab=cxp}
N 1640 -265 1640 -250 {lab=cxp}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 -220 0 0 {name=MCX1 model=nfet_01v8 W=10 L=0.15 nf=2 mult=1 body=avss spiceprefix=X}
C {devices/iopin.sym} 1600 -220 0 1 {name=port29 lab=cx}
N 1640 -190 1640 -80 {lab=avss}
T {CC, 1.5 pF at every gain, sets the gain-1 crossover
CX, 2 pF more at gains 1 and 2, narrows the noise bandwidth
MCX grounds CX at gains 1 and 2, 0.1 ns with it} 1240 -65 0 0 0.25 0.25 {layer=8}

T {tail kick, two halves per gain, each drawn as two units in the order a b b a} 100 -20 0 0 0.4 0.4 {}
C {devices/iopin.sym} 100 60 0 1 {name=port11 lab=tailg}
T {gain 1, plates on ks1a and ks1b, the drivers
that rise in amplify, so the tail rises as well} 200 10 0 0 0.25 0.25 {layer=8}
T {gain 2, raises the tail to 262 uA at fast,
the 310 uA sources are 1.18 times that} 600 10 0 0 0.25 0.25 {layer=8}
T {gain 4} 1000 30 0 0 0.25 0.25 {layer=8}
T {gain 8} 1400 30 0 0 0.25 0.25 {layer=8}
C {devices/iopin.sym} 220 160 0 1 {name=port21 lab=ks1a}
C {devices/iopin.sym} 400 160 0 1 {name=port22 lab=ks1b}
C {devices/iopin.sym} 620 160 0 1 {name=port15 lab=kt2a}
C {devices/iopin.sym} 800 160 0 1 {name=port16 lab=kt2b}
C {devices/iopin.sym} 1020 160 0 1 {name=port17 lab=kt4a}
C {devices/iopin.sym} 1200 160 0 1 {name=port18 lab=kt4b}
C {devices/iopin.sym} 1420 160 0 1 {name=port19 lab=kt8a}
C {devices/iopin.sym} 1600 160 0 1 {name=port20 lab=kt8b}
C {sky130_fd_pr/cap_var_lvt.sym} 220 90 0 0 {name=KT1A1 model=cap_var_lvt W=3 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 110 0 0 {name=l35 lab=avss}
N 220 120 220 160 {lab=ks1a}
C {sky130_fd_pr/cap_var_lvt.sym} 310 90 0 0 {name=KT1B1 model=cap_var_lvt W=3 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 270 110 0 0 {name=l36 lab=avss}
N 310 120 310 140 {lab=ks1b}
C {devices/lab_pin.sym} 310 140 0 1 {name=l37 lab=ks1b}
C {sky130_fd_pr/cap_var_lvt.sym} 400 90 0 0 {name=KT1B2 model=cap_var_lvt W=3 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 110 0 0 {name=l38 lab=avss}
N 400 120 400 160 {lab=ks1b}
C {sky130_fd_pr/cap_var_lvt.sym} 490 90 0 0 {name=KT1A2 model=cap_var_lvt W=3 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 110 0 0 {name=l39 lab=avss}
N 490 120 490 140 {lab=ks1a}
C {devices/lab_pin.sym} 490 140 0 1 {name=l40 lab=ks1a}
C {sky130_fd_pr/cap_var_lvt.sym} 620 90 0 0 {name=KT2A1 model=cap_var_lvt W=12 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 110 0 0 {name=l41 lab=avss}
N 620 120 620 160 {lab=kt2a}
C {sky130_fd_pr/cap_var_lvt.sym} 710 90 0 0 {name=KT2B1 model=cap_var_lvt W=12 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 670 110 0 0 {name=l42 lab=avss}
N 710 120 710 140 {lab=kt2b}
C {devices/lab_pin.sym} 710 140 0 1 {name=l43 lab=kt2b}
C {sky130_fd_pr/cap_var_lvt.sym} 800 90 0 0 {name=KT2B2 model=cap_var_lvt W=12 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 110 0 0 {name=l44 lab=avss}
N 800 120 800 160 {lab=kt2b}
C {sky130_fd_pr/cap_var_lvt.sym} 890 90 0 0 {name=KT2A2 model=cap_var_lvt W=12 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 110 0 0 {name=l45 lab=avss}
N 890 120 890 140 {lab=kt2a}
C {devices/lab_pin.sym} 890 140 0 1 {name=l46 lab=kt2a}
C {sky130_fd_pr/cap_var_lvt.sym} 1020 90 0 0 {name=KT4A1 model=cap_var_lvt W=6 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 110 0 0 {name=l47 lab=avss}
N 1020 120 1020 160 {lab=kt4a}
C {sky130_fd_pr/cap_var_lvt.sym} 1110 90 0 0 {name=KT4B1 model=cap_var_lvt W=6 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1070 110 0 0 {name=l48 lab=avss}
N 1110 120 1110 140 {lab=kt4b}
C {devices/lab_pin.sym} 1110 140 0 1 {name=l49 lab=kt4b}
C {sky130_fd_pr/cap_var_lvt.sym} 1200 90 0 0 {name=KT4B2 model=cap_var_lvt W=6 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 110 0 0 {name=l50 lab=avss}
N 1200 120 1200 160 {lab=kt4b}
C {sky130_fd_pr/cap_var_lvt.sym} 1290 90 0 0 {name=KT4A2 model=cap_var_lvt W=6 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 110 0 0 {name=l51 lab=avss}
N 1290 120 1290 140 {lab=kt4a}
C {devices/lab_pin.sym} 1290 140 0 1 {name=l52 lab=kt4a}
C {sky130_fd_pr/cap_var_lvt.sym} 1420 90 0 0 {name=KT8A1 model=cap_var_lvt W=9 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 110 0 0 {name=l53 lab=avss}
N 1420 120 1420 160 {lab=kt8a}
C {sky130_fd_pr/cap_var_lvt.sym} 1510 90 0 0 {name=KT8B1 model=cap_var_lvt W=9 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1470 110 0 0 {name=l54 lab=avss}
N 1510 120 1510 140 {lab=kt8b}
C {devices/lab_pin.sym} 1510 140 0 1 {name=l55 lab=kt8b}
C {sky130_fd_pr/cap_var_lvt.sym} 1600 90 0 0 {name=KT8B2 model=cap_var_lvt W=9 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 110 0 0 {name=l56 lab=avss}
N 1600 120 1600 160 {lab=kt8b}
C {sky130_fd_pr/cap_var_lvt.sym} 1690 90 0 0 {name=KT8A2 model=cap_var_lvt W=9 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 110 0 0 {name=l57 lab=avss}
N 1690 120 1690 140 {lab=kt8a}
C {devices/lab_pin.sym} 1690 140 0 1 {name=l58 lab=kt8a}
N 100 60 220 60 {lab=tailg}
N 220 60 310 60 {lab=tailg}
N 310 60 400 60 {lab=tailg}
N 400 60 490 60 {lab=tailg}
N 490 60 620 60 {lab=tailg}
N 620 60 710 60 {lab=tailg}
N 710 60 800 60 {lab=tailg}
N 800 60 890 60 {lab=tailg}
N 890 60 1020 60 {lab=tailg}
N 1020 60 1110 60 {lab=tailg}
N 1110 60 1200 60 {lab=tailg}
N 1200 60 1290 60 {lab=tailg}
N 1290 60 1420 60 {lab=tailg}
N 1420 60 1510 60 {lab=tailg}
N 1510 60 1600 60 {lab=tailg}
N 1600 60 1690 60 {lab=tailg}

T {sink kick, opposite sense} 100 240 0 0 0.4 0.4 {}
C {devices/iopin.sym} 100 320 0 1 {name=port12 lab=sinkg}
T {gain 1, plates on kt1a and kt1b, the drivers
that fall in amplify, so the sinks are lowered} 200 270 0 0 0.25 0.25 {layer=8}
T {gain 2} 600 290 0 0 0.25 0.25 {layer=8}
T {gain 4} 1000 290 0 0 0.25 0.25 {layer=8}
T {gain 8} 1400 290 0 0 0.25 0.25 {layer=8}
C {devices/iopin.sym} 220 420 0 1 {name=port13 lab=kt1a}
C {devices/iopin.sym} 400 420 0 1 {name=port14 lab=kt1b}
C {devices/iopin.sym} 620 420 0 1 {name=port23 lab=ks2a}
C {devices/iopin.sym} 800 420 0 1 {name=port24 lab=ks2b}
C {devices/iopin.sym} 1020 420 0 1 {name=port25 lab=ks4a}
C {devices/iopin.sym} 1200 420 0 1 {name=port26 lab=ks4b}
C {devices/iopin.sym} 1420 420 0 1 {name=port27 lab=ks8a}
C {devices/iopin.sym} 1600 420 0 1 {name=port28 lab=ks8b}
C {sky130_fd_pr/cap_var_lvt.sym} 220 350 0 0 {name=KS1A1 model=cap_var_lvt W=3 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 370 0 0 {name=l59 lab=avss}
N 220 380 220 420 {lab=kt1a}
C {sky130_fd_pr/cap_var_lvt.sym} 310 350 0 0 {name=KS1B1 model=cap_var_lvt W=3 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 270 370 0 0 {name=l60 lab=avss}
N 310 380 310 400 {lab=kt1b}
C {devices/lab_pin.sym} 310 400 0 1 {name=l61 lab=kt1b}
C {sky130_fd_pr/cap_var_lvt.sym} 400 350 0 0 {name=KS1B2 model=cap_var_lvt W=3 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 370 0 0 {name=l62 lab=avss}
N 400 380 400 420 {lab=kt1b}
C {sky130_fd_pr/cap_var_lvt.sym} 490 350 0 0 {name=KS1A2 model=cap_var_lvt W=3 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 370 0 0 {name=l63 lab=avss}
N 490 380 490 400 {lab=kt1a}
C {devices/lab_pin.sym} 490 400 0 1 {name=l64 lab=kt1a}
C {sky130_fd_pr/cap_var_lvt.sym} 620 350 0 0 {name=KS2A1 model=cap_var_lvt W=9 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 370 0 0 {name=l65 lab=avss}
N 620 380 620 420 {lab=ks2a}
C {sky130_fd_pr/cap_var_lvt.sym} 710 350 0 0 {name=KS2B1 model=cap_var_lvt W=9 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 670 370 0 0 {name=l66 lab=avss}
N 710 380 710 400 {lab=ks2b}
C {devices/lab_pin.sym} 710 400 0 1 {name=l67 lab=ks2b}
C {sky130_fd_pr/cap_var_lvt.sym} 800 350 0 0 {name=KS2B2 model=cap_var_lvt W=9 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 370 0 0 {name=l68 lab=avss}
N 800 380 800 420 {lab=ks2b}
C {sky130_fd_pr/cap_var_lvt.sym} 890 350 0 0 {name=KS2A2 model=cap_var_lvt W=9 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 370 0 0 {name=l69 lab=avss}
N 890 380 890 400 {lab=ks2a}
C {devices/lab_pin.sym} 890 400 0 1 {name=l70 lab=ks2a}
C {sky130_fd_pr/cap_var_lvt.sym} 1020 350 0 0 {name=KS4A1 model=cap_var_lvt W=6 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 0 {name=l71 lab=avss}
N 1020 380 1020 420 {lab=ks4a}
C {sky130_fd_pr/cap_var_lvt.sym} 1110 350 0 0 {name=KS4B1 model=cap_var_lvt W=6 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1070 370 0 0 {name=l72 lab=avss}
N 1110 380 1110 400 {lab=ks4b}
C {devices/lab_pin.sym} 1110 400 0 1 {name=l73 lab=ks4b}
C {sky130_fd_pr/cap_var_lvt.sym} 1200 350 0 0 {name=KS4B2 model=cap_var_lvt W=6 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 370 0 0 {name=l74 lab=avss}
N 1200 380 1200 420 {lab=ks4b}
C {sky130_fd_pr/cap_var_lvt.sym} 1290 350 0 0 {name=KS4A2 model=cap_var_lvt W=6 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 370 0 0 {name=l75 lab=avss}
N 1290 380 1290 400 {lab=ks4a}
C {devices/lab_pin.sym} 1290 400 0 1 {name=l76 lab=ks4a}
C {sky130_fd_pr/cap_var_lvt.sym} 1420 350 0 0 {name=KS8A1 model=cap_var_lvt W=9 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 370 0 0 {name=l77 lab=avss}
N 1420 380 1420 420 {lab=ks8a}
C {sky130_fd_pr/cap_var_lvt.sym} 1510 350 0 0 {name=KS8B1 model=cap_var_lvt W=9 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1470 370 0 0 {name=l78 lab=avss}
N 1510 380 1510 400 {lab=ks8b}
C {devices/lab_pin.sym} 1510 400 0 1 {name=l79 lab=ks8b}
C {sky130_fd_pr/cap_var_lvt.sym} 1600 350 0 0 {name=KS8B2 model=cap_var_lvt W=9 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 370 0 0 {name=l80 lab=avss}
N 1600 380 1600 420 {lab=ks8b}
C {sky130_fd_pr/cap_var_lvt.sym} 1690 350 0 0 {name=KS8A2 model=cap_var_lvt W=9 L=1 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 370 0 0 {name=l81 lab=avss}
N 1690 380 1690 400 {lab=ks8a}
C {devices/lab_pin.sym} 1690 400 0 1 {name=l82 lab=ks8a}
N 100 320 220 320 {lab=sinkg}
N 220 320 310 320 {lab=sinkg}
N 310 320 400 320 {lab=sinkg}
N 400 320 490 320 {lab=sinkg}
N 490 320 620 320 {lab=sinkg}
N 620 320 710 320 {lab=sinkg}
N 710 320 800 320 {lab=sinkg}
N 800 320 890 320 {lab=sinkg}
N 890 320 1020 320 {lab=sinkg}
N 1020 320 1110 320 {lab=sinkg}
N 1110 320 1200 320 {lab=sinkg}
N 1200 320 1290 320 {lab=sinkg}
N 1290 320 1420 320 {lab=sinkg}
N 1420 320 1510 320 {lab=sinkg}
N 1510 320 1600 320 {lab=sinkg}
N 1600 320 1690 320 {lab=sinkg}
