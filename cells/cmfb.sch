v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -320 -820 2100 -820 {}
L 4 -320 -740 2100 -740 {}
T {cmfb.sch  switched-capacitor common-mode feedback} -300 -800 0 0 0.6 0.6 {}
T {MOS bulks are set by the body attribute, avss for NMOS and avdd for PMOS.} -300 -700 0 0 0.3 0.3 {layer=8}

T {ports} -300 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -280 -560 0 1 {name=port3 lab=outp}
C {devices/iopin.sym} -280 -520 0 1 {name=port4 lab=outn}
C {devices/iopin.sym} -280 -480 0 1 {name=port5 lab=vcm}
C {devices/iopin.sym} -280 -440 0 1 {name=port6 lab=bp1}
C {devices/iopin.sym} -280 -400 0 1 {name=port8 lab=p1}
C {devices/iopin.sym} -280 -360 0 1 {name=port9 lab=p1b}
C {devices/iopin.sym} -280 -320 0 1 {name=port10 lab=p2}
C {devices/iopin.sym} -280 -280 0 1 {name=port11 lab=p2b}
C {devices/iopin.sym} -280 -240 0 1 {name=port12 lab=hold}
C {devices/iopin.sym} -280 -160 0 1 {name=port7 lab=vctl}
C {devices/iopin.sym} -280 -80 0 1 {name=port1 lab=avdd}
C {devices/iopin.sym} -280 -40 0 1 {name=port2 lab=avss}

C {devices/lab_pin.sym} 40 -560 0 0 {name=l1 lab=outp}
N 40 -560 300 -560 {lab=outp}
N 300 -560 1000 -560 {lab=outp}
N 1000 -560 1400 -560 {lab=outp}
C {devices/lab_pin.sym} 40 560 0 0 {name=l2 lab=outn}
N 40 560 300 560 {lab=outn}
N 300 560 1000 560 {lab=outn}
N 1000 560 1400 560 {lab=outn}

T {sensing capacitors} 900 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -500 2 0 {name=CCP model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
N 1000 -560 1000 -530 {lab=outp}
N 1000 -470 1000 -60 {lab=vctl}
N 1000 -60 1000 0 {lab=vctl}
N 1000 0 1000 60 {lab=vctl}
N 1000 60 1000 470 {lab=vctl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 500 0 0 {name=CCN model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
N 1000 530 1000 560 {lab=outn}
T {0.15 pF each} 1030 -470 0 0 0.25 0.25 {layer=8}
T {matched to CCP} 1030 420 0 0 0.25 0.25 {layer=8}

T {vctl out} 1600 -60 0 0 0.4 0.4 {}
N 1000 0 1060 0 {lab=vctl}
N 1060 0 1400 0 {lab=vctl}
N 1400 0 1700 0 {lab=vctl}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l3 lab=vctl}

T {phase 2 share} 20 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 220 -480 2 0 {name=M9 model=nfet_01v8_lvt W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 380 -480 0 0 {name=M10 model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
N 200 -510 300 -510 {lab=outp}
N 300 -510 400 -510 {lab=outp}
N 200 -450 300 -450 {lab=csp_t}
N 300 -450 400 -450 {lab=csp_t}
C {devices/lab_pin.sym} 240 -480 0 1 {name=l4 lab=p2}
C {devices/lab_pin.sym} 360 -480 0 0 {name=l5 lab=p2b}
N 300 -560 300 -510 {lab=outp}

N 300 -450 300 -400 {lab=csp_t}
N 300 -400 300 -360 {lab=csp_t}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -330 2 0 {name=CSP model=cap_mim_m3_1 W=10.4 L=10.4 MF=1 spiceprefix=X}
N 300 -300 300 -240 {lab=csp_b}
N 300 -240 300 -160 {lab=csp_b}
T {0.22 pF, 0.6 of the error each cycle:
larger clears the common mode that hold
leaves faster but slows settling at slow_hot} 320 -300 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 220 -130 0 1 {name=M11 model=nfet_01v8_lvt W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 380 -130 2 1 {name=M12 model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
N 200 -160 300 -160 {lab=csp_b}
N 300 -160 400 -160 {lab=csp_b}
N 200 -100 300 -100 {lab=vctl}
N 300 -100 400 -100 {lab=vctl}
C {devices/lab_pin.sym} 240 -130 0 1 {name=l6 lab=p2}
C {devices/lab_pin.sym} 360 -130 0 0 {name=l7 lab=p2b}
N 300 -100 300 -60 {lab=vctl}
N 300 -60 1000 -60 {lab=vctl}

T {phase 1 refresh} 500 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 500 -370 0 1 {name=M1 model=nfet_01v8_lvt W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 660 -370 2 1 {name=M2 model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
N 300 -400 480 -400 {lab=csp_t}
N 480 -400 580 -400 {lab=csp_t}
N 580 -400 680 -400 {lab=csp_t}
N 480 -340 580 -340 {lab=vcm}
N 580 -340 680 -340 {lab=vcm}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l8 lab=p1}
C {devices/lab_pin.sym} 640 -370 0 0 {name=l9 lab=p1b}
N 580 -340 580 -300 {lab=vcm}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=vcm}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 500 -210 0 1 {name=M3 model=nfet_01v8_lvt W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 660 -210 2 1 {name=M4 model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
N 300 -240 480 -240 {lab=csp_b}
N 480 -240 580 -240 {lab=csp_b}
N 580 -240 680 -240 {lab=csp_b}
N 480 -180 580 -180 {lab=bp1}
N 580 -180 680 -180 {lab=bp1}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l11 lab=p1}
C {devices/lab_pin.sym} 640 -210 0 0 {name=l12 lab=p1b}
N 580 -180 580 -140 {lab=bp1}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l13 lab=bp1}

T {lvt switches pass mid-rail at slow,
minimum size keeps the injection low} 480 -120 0 0 0.25 0.25 {layer=8}

C {devices/capa.sym} 100 -370 0 0 {name=C2 value=3f}
N 100 -400 300 -400 {lab=csp_t}
C {devices/lab_pin.sym} 100 -340 0 0 {name=l14 lab=avss}
C {devices/capa.sym} 100 -210 0 0 {name=C4 value=3f}
N 100 -240 300 -240 {lab=csp_b}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l15 lab=avss}
T {estimated wire loads,
plate routing} -60 -300 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 220 130 2 0 {name=M15 model=nfet_01v8_lvt W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 380 130 0 0 {name=M16 model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
N 200 100 300 100 {lab=vctl}
N 300 100 400 100 {lab=vctl}
N 200 160 300 160 {lab=csn_b}
N 300 160 400 160 {lab=csn_b}
C {devices/lab_pin.sym} 240 130 0 1 {name=l16 lab=p2}
C {devices/lab_pin.sym} 360 130 0 0 {name=l17 lab=p2b}
N 300 100 300 60 {lab=vctl}
N 300 60 1000 60 {lab=vctl}

N 300 160 300 240 {lab=csn_b}
N 300 240 300 300 {lab=csn_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 330 0 0 {name=CSN model=cap_mim_m3_1 W=10.4 L=10.4 MF=1 spiceprefix=X}
N 300 360 300 400 {lab=csn_t}
N 300 400 300 450 {lab=csn_t}
T {matched to CSP} 320 270 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 220 480 0 1 {name=M13 model=nfet_01v8_lvt W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 380 480 2 1 {name=M14 model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
N 200 450 300 450 {lab=csn_t}
N 300 450 400 450 {lab=csn_t}
N 200 510 300 510 {lab=outn}
N 300 510 400 510 {lab=outn}
C {devices/lab_pin.sym} 240 480 0 1 {name=l18 lab=p2}
C {devices/lab_pin.sym} 360 480 0 0 {name=l19 lab=p2b}
N 300 510 300 560 {lab=outn}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 500 210 2 0 {name=M7 model=nfet_01v8_lvt W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 660 210 0 0 {name=M8 model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
N 480 180 580 180 {lab=bp1}
N 580 180 680 180 {lab=bp1}
N 300 240 480 240 {lab=csn_b}
N 480 240 580 240 {lab=csn_b}
N 580 240 680 240 {lab=csn_b}
C {devices/lab_pin.sym} 520 210 0 1 {name=l20 lab=p1}
C {devices/lab_pin.sym} 640 210 0 0 {name=l21 lab=p1b}
N 580 180 580 140 {lab=bp1}
C {devices/lab_pin.sym} 580 140 0 0 {name=l22 lab=bp1}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 500 370 2 0 {name=M5 model=nfet_01v8_lvt W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 660 370 0 0 {name=M6 model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
N 480 340 580 340 {lab=vcm}
N 580 340 680 340 {lab=vcm}
N 300 400 480 400 {lab=csn_t}
N 480 400 580 400 {lab=csn_t}
N 580 400 680 400 {lab=csn_t}
C {devices/lab_pin.sym} 520 370 0 1 {name=l23 lab=p1}
C {devices/lab_pin.sym} 640 370 0 0 {name=l24 lab=p1b}
N 580 340 580 300 {lab=vcm}
C {devices/lab_pin.sym} 580 300 0 0 {name=l25 lab=vcm}

C {devices/capa.sym} 100 270 0 0 {name=C5 value=3f}
N 100 240 300 240 {lab=csn_b}
C {devices/lab_pin.sym} 100 300 0 0 {name=l26 lab=avss}
C {devices/capa.sym} 100 430 0 0 {name=C3 value=3f}
N 100 400 300 400 {lab=csn_t}
C {devices/lab_pin.sym} 100 460 0 0 {name=l27 lab=avss}

C {devices/capa.sym} 1060 60 0 0 {name=C1 value=20f}
N 1060 0 1060 30 {lab=vctl}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l28 lab=avss}
T {estimated wire load,
routing to the sources} 1030 110 0 0 0.25 0.25 {layer=8}

T {hold preset} 1320 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1320 -500 0 1 {name=M19 model=nfet_01v8_lvt W=8 L=0.15 nf=2 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1480 -500 2 1 {name=M20 model=pfet_01v8_lvt W=16 L=0.35 nf=2 mult=1 body=avdd spiceprefix=X}
N 1300 -530 1400 -530 {lab=outp}
N 1400 -530 1500 -530 {lab=outp}
N 1300 -470 1400 -470 {lab=vcm}
N 1400 -470 1500 -470 {lab=vcm}
C {devices/lab_pin.sym} 1340 -500 0 1 {name=l29 lab=hold}
C {devices/lab_pin.sym} 1460 -500 0 0 {name=l30 lab=holdb}
N 1400 -560 1400 -530 {lab=outp}
N 1400 -470 1400 -430 {lab=vcm}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l31 lab=vcm}
T {outputs to vcm
while held} 1420 -420 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1320 60 0 1 {name=M17 model=nfet_01v8_lvt W=1 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1480 60 2 1 {name=M18 model=pfet_01v8_lvt W=2 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
N 1300 30 1400 30 {lab=vctl}
N 1400 30 1500 30 {lab=vctl}
N 1300 90 1400 90 {lab=bp1}
N 1400 90 1500 90 {lab=bp1}
C {devices/lab_pin.sym} 1340 60 0 1 {name=l32 lab=hold}
C {devices/lab_pin.sym} 1460 60 0 0 {name=l33 lab=holdb}
N 1400 0 1400 30 {lab=vctl}
N 1400 90 1400 130 {lab=bp1}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l34 lab=bp1}
T {vctl to its nominal
level while held} 1420 140 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1320 500 2 0 {name=M21 model=nfet_01v8_lvt W=8 L=0.15 nf=2 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1480 500 0 0 {name=M22 model=pfet_01v8_lvt W=16 L=0.35 nf=2 mult=1 body=avdd spiceprefix=X}
N 1300 470 1400 470 {lab=vcm}
N 1400 470 1500 470 {lab=vcm}
N 1300 530 1400 530 {lab=outn}
N 1400 530 1500 530 {lab=outn}
C {devices/lab_pin.sym} 1340 500 0 1 {name=l35 lab=hold}
C {devices/lab_pin.sym} 1460 500 0 0 {name=l36 lab=holdb}
N 1400 530 1400 560 {lab=outn}
N 1400 470 1400 430 {lab=vcm}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l37 lab=vcm}

T {hold inverter} 1760 -440 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 1880 -360 0 0 {name=l38 lab=avdd}
N 1880 -360 1880 -330 {lab=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1860 -300 0 0 {name=MH2 model=pfet_01v8 W=1 L=0.25 nf=1 mult=1 body=avdd spiceprefix=X}
N 1880 -270 1880 -250 {lab=holdb}
N 1880 -250 1880 -230 {lab=holdb}
C {sky130_fd_pr/nfet3_01v8.sym} 1860 -200 0 0 {name=MH1 model=nfet_01v8 W=0.5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
N 1880 -170 1880 -140 {lab=avss}
C {devices/lab_pin.sym} 1880 -140 0 0 {name=l39 lab=avss}
N 1840 -300 1800 -300 {lab=hold}
N 1800 -300 1800 -250 {lab=hold}
N 1800 -250 1800 -200 {lab=hold}
N 1800 -200 1840 -200 {lab=hold}
N 1740 -250 1800 -250 {lab=hold}
C {devices/lab_pin.sym} 1740 -250 0 0 {name=l40 lab=hold}
N 1880 -250 2040 -250 {lab=holdb}
C {devices/lab_pin.sym} 2040 -250 0 1 {name=l41 lab=holdb}
T {logic inverter} 1760 -110 0 0 0.25 0.25 {layer=8}
C {devices/lab_wire.sym} 300 -400 0 0 {name=l42 lab=csp_t}
C {devices/lab_wire.sym} 300 -240 0 0 {name=l43 lab=csp_b}
C {devices/lab_wire.sym} 300 400 0 0 {name=l44 lab=csn_t}
C {devices/lab_wire.sym} 300 240 0 0 {name=l45 lab=csn_b}
