v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -320 -820 1800 -820 {}
L 4 -320 -740 1800 -740 {}
T {cmfb.sch  switched-capacitor common-mode feedback} -300 -800 0 0 0.6 0.6 {}
T {MOS bulks are set by the body attribute, avss for NMOS and avdd for PMOS.} -300 -700 0 0 0.3 0.3 {layer=8}

T {ports} -300 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -280 -440 0 1 {name=port8 lab=p1}
C {devices/iopin.sym} -280 -400 0 1 {name=port9 lab=p1b}
C {devices/iopin.sym} -280 -320 0 1 {name=port10 lab=p2}
C {devices/iopin.sym} -280 -280 0 1 {name=port11 lab=p2b}
C {devices/iopin.sym} -280 -240 0 1 {name=port12 lab=hold}
C {devices/iopin.sym} -280 -160 0 1 {name=port1 lab=avdd}
C {devices/iopin.sym} -280 -120 0 1 {name=port2 lab=avss}

C {devices/iopin.sym} 40 -560 0 1 {name=port3 lab=outp}
N 40 -560 300 -560 {lab=outp}
N 300 -560 960 -560 {lab=outp}
N 960 -560 1100 -560 {lab=outp}
C {devices/iopin.sym} 40 560 0 1 {name=port4 lab=outn}
N 40 560 300 560 {lab=outn}
N 300 560 960 560 {lab=outn}
N 960 560 1100 560 {lab=outn}

N -280 -320 200 -320 {lab=p2}
N 200 -480 200 -320 {lab=p2}
N 200 -320 200 -130 {lab=p2}
N 200 -130 200 130 {lab=p2}
N 200 130 200 480 {lab=p2}
N 200 -480 240 -480 {lab=p2}
N 200 -130 240 -130 {lab=p2}
N 200 130 240 130 {lab=p2}
N 200 480 240 480 {lab=p2}

T {phase 2 sense} 220 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 260 -480 0 0 {name=M9 model=nfet_01v8_lvt W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 340 -480 0 1 {name=M10 model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 360 -480 0 1 {name=l1 lab=p2b}
N 280 -510 300 -510 {lab=outp}
N 300 -510 320 -510 {lab=outp}
N 280 -450 300 -450 {lab=csp_t}
N 300 -450 320 -450 {lab=csp_t}
N 300 -560 300 -510 {lab=outp}
N 300 -450 300 -400 {lab=csp_t}
N 300 -400 300 -360 {lab=csp_t}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -330 2 0 {name=CSP model=cap_mim_m3_1 W=10.4 L=10.4 MF=1 spiceprefix=X}
T {0.22 pF, 0.6 of the error each cycle:
larger clears the common mode that hold
leaves faster but slows settling at slow_hot} 320 -300 0 0 0.2 0.2 {layer=8}
N 300 -300 300 -240 {lab=csp_b}
N 300 -240 300 -160 {lab=csp_b}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 260 -130 0 0 {name=M11 model=nfet_01v8_lvt W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 340 -130 0 1 {name=M12 model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 360 -130 0 1 {name=l2 lab=p2b}
N 280 -160 300 -160 {lab=csp_b}
N 300 -160 320 -160 {lab=csp_b}
N 280 -100 300 -100 {lab=vctl}
N 300 -100 320 -100 {lab=vctl}
N 300 -100 300 0 {lab=vctl}

N 300 0 300 100 {lab=vctl}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 260 130 0 0 {name=M15 model=nfet_01v8_lvt W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 340 130 0 1 {name=M16 model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 360 130 0 1 {name=l3 lab=p2b}
N 280 100 300 100 {lab=vctl}
N 300 100 320 100 {lab=vctl}
N 280 160 300 160 {lab=csn_b}
N 300 160 320 160 {lab=csn_b}
N 300 160 300 240 {lab=csn_b}
N 300 240 300 300 {lab=csn_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 330 0 0 {name=CSN model=cap_mim_m3_1 W=10.4 L=10.4 MF=1 spiceprefix=X}
T {matched to CSP} 320 270 0 0 0.2 0.2 {layer=8}
N 300 360 300 400 {lab=csn_t}
N 300 400 300 450 {lab=csn_t}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 260 480 0 0 {name=M13 model=nfet_01v8_lvt W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 340 480 0 1 {name=M14 model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 360 480 0 1 {name=l4 lab=p2b}
N 280 450 300 450 {lab=csn_t}
N 300 450 320 450 {lab=csn_t}
N 280 510 300 510 {lab=outn}
N 300 510 320 510 {lab=outn}
N 300 510 300 560 {lab=outn}

T {phase 1 refresh} 500 -680 0 0 0.4 0.4 {}
N 300 -400 390 -400 {lab=csp_t}
C {devices/lab_wire.sym} 390 -400 0 0 {name=l5 lab=csp_t}
N 390 -400 450 -400 {lab=csp_t}
N 450 -400 580 -400 {lab=csp_t}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 560 -370 0 0 {name=M1 model=nfet_01v8_lvt W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 640 -370 0 1 {name=M2 model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 540 -370 0 0 {name=l6 lab=p1}
C {devices/lab_pin.sym} 660 -370 0 1 {name=l7 lab=p1b}
N 580 -400 600 -400 {lab=csp_t}
N 600 -400 620 -400 {lab=csp_t}
N 580 -340 600 -340 {lab=vcm}
N 600 -340 620 -340 {lab=vcm}
N 620 -340 900 -340 {lab=vcm}
N 300 -240 390 -240 {lab=csp_b}
C {devices/lab_wire.sym} 390 -240 0 0 {name=l8 lab=csp_b}
N 390 -240 450 -240 {lab=csp_b}
N 450 -240 580 -240 {lab=csp_b}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 560 -210 0 0 {name=M3 model=nfet_01v8_lvt W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 640 -210 0 1 {name=M4 model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 540 -210 0 0 {name=l9 lab=p1}
C {devices/lab_pin.sym} 660 -210 0 1 {name=l10 lab=p1b}
N 580 -240 600 -240 {lab=csp_b}
N 600 -240 620 -240 {lab=csp_b}
N 580 -180 600 -180 {lab=bp1}
N 600 -180 620 -180 {lab=bp1}
N 620 -180 780 -180 {lab=bp1}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 560 210 0 0 {name=M7 model=nfet_01v8_lvt W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 640 210 0 1 {name=M8 model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 0 {name=l11 lab=p1}
C {devices/lab_pin.sym} 660 210 0 1 {name=l12 lab=p1b}
N 580 180 600 180 {lab=bp1}
N 600 180 620 180 {lab=bp1}
N 580 240 600 240 {lab=csn_b}
N 600 240 620 240 {lab=csn_b}
N 620 180 780 180 {lab=bp1}
N 300 240 390 240 {lab=csn_b}
C {devices/lab_wire.sym} 390 240 0 0 {name=l13 lab=csn_b}
N 390 240 450 240 {lab=csn_b}
N 450 240 580 240 {lab=csn_b}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 560 370 0 0 {name=M5 model=nfet_01v8_lvt W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 640 370 0 1 {name=M6 model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 0 {name=l14 lab=p1}
C {devices/lab_pin.sym} 660 370 0 1 {name=l15 lab=p1b}
N 580 340 600 340 {lab=vcm}
N 600 340 620 340 {lab=vcm}
N 580 400 600 400 {lab=csn_t}
N 600 400 620 400 {lab=csn_t}
N 620 340 900 340 {lab=vcm}
N 300 400 390 400 {lab=csn_t}
C {devices/lab_wire.sym} 390 400 0 0 {name=l16 lab=csn_t}
N 390 400 450 400 {lab=csn_t}
N 450 400 580 400 {lab=csn_t}
T {lvt switches pass mid-rail at slow,
minimum size keeps the injection low} 500 470 0 0 0.2 0.2 {layer=8}

C {devices/capa.sym} 450 -370 0 0 {name=C2 value=3f}
C {devices/lab_pin.sym} 450 -340 0 0 {name=l17 lab=avss}
C {devices/capa.sym} 450 -210 0 0 {name=C4 value=3f}
C {devices/lab_pin.sym} 450 -180 0 0 {name=l18 lab=avss}
C {devices/capa.sym} 450 270 0 0 {name=C5 value=3f}
C {devices/lab_pin.sym} 450 300 0 0 {name=l19 lab=avss}
C {devices/capa.sym} 450 430 0 0 {name=C3 value=3f}
C {devices/lab_pin.sym} 450 460 0 0 {name=l20 lab=avss}
T {estimated wire loads,
plate routing} 380 -110 0 0 0.2 0.2 {layer=8}

N 780 -180 780 -100 {lab=bp1}
N 780 -100 780 180 {lab=bp1}
N 740 -100 780 -100 {lab=bp1}
C {devices/iopin.sym} 740 -100 0 1 {name=port6 lab=bp1}
N 900 -440 900 -340 {lab=vcm}
N 900 -340 900 -60 {lab=vcm}
N 900 -60 900 340 {lab=vcm}
N 900 340 900 440 {lab=vcm}
N 900 -60 960 -60 {lab=vcm}
C {devices/iopin.sym} 960 -60 0 0 {name=port5 lab=vcm}

T {hold preset} 860 -680 0 0 0.4 0.4 {}
N 900 -560 900 -530 {lab=outp}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 860 -500 0 0 {name=M19 model=nfet_01v8_lvt W=8 L=0.15 nf=2 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 940 -500 0 1 {name=M20 model=pfet_01v8_lvt W=16 L=0.35 nf=2 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 840 -500 0 0 {name=l21 lab=hold}
C {devices/lab_pin.sym} 960 -500 0 1 {name=l22 lab=holdb}
N 880 -530 900 -530 {lab=outp}
N 900 -530 920 -530 {lab=outp}
N 880 -470 900 -470 {lab=vcm}
N 900 -470 920 -470 {lab=vcm}
N 900 -470 900 -440 {lab=vcm}
T {outputs to vcm
while held} 950 -440 0 0 0.2 0.2 {layer=8}
N 900 440 900 470 {lab=vcm}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 860 500 0 0 {name=M21 model=nfet_01v8_lvt W=8 L=0.15 nf=2 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 940 500 0 1 {name=M22 model=pfet_01v8_lvt W=16 L=0.35 nf=2 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 840 500 0 0 {name=l23 lab=hold}
C {devices/lab_pin.sym} 960 500 0 1 {name=l24 lab=holdb}
N 880 470 900 470 {lab=vcm}
N 900 470 920 470 {lab=vcm}
N 880 530 900 530 {lab=outn}
N 900 530 920 530 {lab=outn}
N 900 530 900 560 {lab=outn}

T {sensing capacitors} 1020 -680 0 0 0.4 0.4 {}
N 1100 -560 1100 -530 {lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -500 2 0 {name=CCP model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
T {0.15 pF each} 1130 -470 0 0 0.25 0.25 {layer=8}
N 1100 -470 1100 0 {lab=vctl}
N 1100 0 1100 470 {lab=vctl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 500 0 0 {name=CCN model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
T {matched to CCP} 1130 420 0 0 0.25 0.25 {layer=8}
N 1100 530 1100 560 {lab=outn}

T {vctl out} 1500 -60 0 0 0.4 0.4 {}
N 300 0 1100 0 {lab=vctl}
N 1100 0 1160 0 {lab=vctl}
N 1160 0 1300 0 {lab=vctl}
N 1300 0 1700 0 {lab=vctl}
C {devices/iopin.sym} 1700 0 0 0 {name=port7 lab=vctl}
C {devices/capa.sym} 1160 30 0 0 {name=C1 value=20f}
C {devices/lab_pin.sym} 1160 60 0 0 {name=l25 lab=avss}
T {estimated wire load,
routing to the sources} 1130 80 0 0 0.2 0.2 {layer=8}
N 1300 0 1300 100 {lab=vctl}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1260 130 0 0 {name=M17 model=nfet_01v8_lvt W=1 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1340 130 0 1 {name=M18 model=pfet_01v8_lvt W=2 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 1240 130 0 0 {name=l26 lab=hold}
C {devices/lab_pin.sym} 1360 130 0 1 {name=l27 lab=holdb}
N 1280 100 1300 100 {lab=vctl}
N 1300 100 1320 100 {lab=vctl}
N 1280 160 1300 160 {lab=bp1}
N 1300 160 1320 160 {lab=bp1}
N 1300 160 1300 200 {lab=bp1}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l28 lab=bp1}
T {vctl to its nominal
level while held} 1380 150 0 0 0.2 0.2 {layer=8}

T {hold inverter} 1360 -440 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 1480 -360 0 0 {name=l29 lab=avdd}
N 1480 -360 1480 -330 {lab=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1460 -300 0 0 {name=MH2 model=pfet_01v8 W=1 L=0.25 nf=1 mult=1 body=avdd spiceprefix=X}
N 1480 -270 1480 -250 {lab=holdb}
N 1480 -250 1480 -230 {lab=holdb}
C {sky130_fd_pr/nfet3_01v8.sym} 1460 -200 0 0 {name=MH1 model=nfet_01v8 W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
N 1480 -170 1480 -140 {lab=avss}
C {devices/lab_pin.sym} 1480 -140 0 0 {name=l30 lab=avss}
N 1440 -300 1400 -300 {lab=hold}
N 1400 -300 1400 -250 {lab=hold}
N 1400 -250 1400 -200 {lab=hold}
N 1400 -200 1440 -200 {lab=hold}
N 1340 -250 1400 -250 {lab=hold}
C {devices/lab_pin.sym} 1340 -250 0 0 {name=l31 lab=hold}
N 1480 -250 1640 -250 {lab=holdb}
C {devices/lab_pin.sym} 1640 -250 0 1 {name=l32 lab=holdb}
T {logic inverter} 1360 -110 0 0 0.25 0.25 {}
