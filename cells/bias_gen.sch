v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 20 -820 3760 -820 {}
L 4 20 -740 3760 -740 {}
T {bias_gen.sch  wide-swing cascode bias, references, kicked lines} 40 -800 0 0 0.6 0.6 {}
T {MOS bulks are set by the body attribute, avss for NMOS and avdd for PMOS.} 40 -700 0 0 0.3 0.3 {layer=8}

C {devices/iopin.sym} 40 -560 0 1 {name=port1 lab=avdd}
N 40 -560 580 -560 {lab=avdd}
N 580 -560 780 -560 {lab=avdd}
N 780 -560 980 -560 {lab=avdd}
N 980 -560 1180 -560 {lab=avdd}
N 1180 -560 1400 -560 {lab=avdd}
C {devices/iopin.sym} 40 -120 0 1 {name=port2 lab=avss}
N 40 -120 120 -120 {lab=avss}
N 120 -120 360 -120 {lab=avss}
N 360 -120 580 -120 {lab=avss}
N 580 -120 780 -120 {lab=avss}
N 780 -120 980 -120 {lab=avss}
N 980 -120 1180 -120 {lab=avss}
N 1180 -120 1400 -120 {lab=avss}

T {reference input} 40 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -420 0 1 {name=port3 lab=iref}
N 40 -420 120 -420 {lab=iref}
N 120 -420 360 -420 {lab=iref}
N 120 -420 120 -380 {lab=iref}
C {sky130_fd_pr/nfet3_01v8.sym} 100 -350 0 0 {name=MSH model=nfet_01v8 W=4 L=0.5 nf=1 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l1 lab=enb}
N 120 -320 120 -120 {lab=avss}
T {shunts iref to
avss in power-down} 130 -300 0 0 0.25 0.25 {layer=8}
N 360 -420 360 -380 {lab=iref}
C {sky130_fd_pr/nfet3_01v8.sym} 340 -350 0 0 {name=MSW model=nfet_01v8 W=4 L=0.5 nf=1 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 320 -350 0 0 {name=l2 lab=en}
T {series switch,
20 mV at 10 uA} 380 -430 0 0 0.25 0.25 {layer=8}

T {NMOS reference and copies} 240 -90 0 0 0.4 0.4 {}
N 360 -320 360 -260 {lab=nd}
N 360 -260 360 -245 {lab=nd}
N 360 -245 360 -230 {lab=nd}
C {devices/lab_wire.sym} 360 -270 0 0 {name=l3 lab=nd}
C {sky130_fd_pr/nfet3_01v8.sym} 380 -200 0 1 {name=MR model=nfet_01v8 W=14 L=3 nf=1 mult=1 body=avss spiceprefix=X}
N 400 -200 400 -245 {lab=nd}
N 400 -245 360 -245 {lab=nd}
N 400 -200 540 -200 {lab=nd}
N 360 -170 360 -120 {lab=avss}
C {devices/capa.sym} 470 -270 0 0 {name=C1 value=20f}
C {devices/lab_pin.sym} 470 -300 0 0 {name=l4 lab=nd}
C {devices/lab_pin.sym} 470 -240 0 0 {name=l5 lab=avss}
T {estimated wire load,
reference routing} 410 -185 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet3_01v8.sym} 560 -200 0 0 {name=MN1 model=nfet_01v8 W=112 L=3 nf=8 mult=1 body=avss spiceprefix=X}
N 580 -170 580 -120 {lab=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 760 -200 0 0 {name=MN2 model=nfet_01v8 W=28 L=3 nf=2 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l6 lab=nd}
N 780 -170 780 -120 {lab=avss}
T {MR, the NMOS reference, needs only iref, so the bias always starts
MN1, 80 uA into the PMOS reference, which holds bp1 and vctl (55 pF) once the boost ends
MN2, 20 uA into the bp2 diode, which settles the cascode gates (4 pF) before ready} 240 -60 0 0 0.25 0.25 {layer=8}

T {PMOS reference} 440 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} 560 -460 0 0 {name=MPR model=pfet_01v8 W=320 L=3 nf=16 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 540 -460 0 0 {name=l7 lab=bp1}
N 580 -560 580 -490 {lab=avdd}
N 580 -430 580 -390 {lab=px}
C {devices/lab_wire.sym} 580 -410 0 0 {name=l8 lab=px}
C {sky130_fd_pr/pfet3_01v8.sym} 560 -360 0 0 {name=MPRC model=pfet_01v8 W=116 L=0.6 nf=8 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 540 -360 0 0 {name=l9 lab=bp2}
N 580 -330 580 -300 {lab=bp1}
N 580 -300 580 -230 {lab=bp1}
C {devices/lab_wire.sym} 580 -280 0 0 {name=l10 lab=bp1}
T {MPR, eight units of the
sources at their density
MPRC, the density of
the PMOS cascodes} 240 10 0 0 0.25 0.25 {layer=8}

T {cascode gate references} 740 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} 760 -460 0 0 {name=MPB model=pfet_01v8 W=10.4 L=2 nf=2 mult=1 body=avdd spiceprefix=X}
N 780 -560 780 -490 {lab=avdd}
N 740 -460 740 -415 {lab=bp2}
N 740 -415 780 -415 {lab=bp2}
N 780 -430 780 -415 {lab=bp2}
N 780 -415 780 -300 {lab=bp2}
N 780 -300 780 -230 {lab=bp2}
C {devices/lab_wire.sym} 780 -280 0 0 {name=l11 lab=bp2}

C {sky130_fd_pr/pfet3_01v8.sym} 960 -460 0 0 {name=MPN model=pfet_01v8 W=360 L=3 nf=18 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 940 -460 0 0 {name=l12 lab=bp1}
N 980 -560 980 -490 {lab=avdd}
N 980 -430 980 -390 {lab=nb}
C {devices/lab_wire.sym} 980 -410 0 0 {name=l13 lab=nb}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -360 0 0 {name=MPNC model=pfet_01v8 W=132 L=0.6 nf=12 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 940 -360 0 0 {name=l14 lab=bp2}
N 980 -330 980 -300 {lab=bn1}
N 980 -300 980 -245 {lab=bn1}
N 980 -245 980 -230 {lab=bn1}
C {devices/lab_wire.sym} 980 -280 0 0 {name=l15 lab=bn1}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -200 0 0 {name=MNB model=nfet_01v8 W=19.5 L=4 nf=3 mult=1 body=avss spiceprefix=X}
N 940 -200 940 -245 {lab=bn1}
N 940 -245 980 -245 {lab=bn1}
N 980 -170 980 -120 {lab=avss}
T {MPB and MNB, weak diodes for the DC gain, the sources
90 mV and the sinks 95 mV above Vds,sat at slow_hot
MPN, 90 uA brings bn1 (5 pF of cascode gates) up with bp1, so the sinks
can take the current of the sources in hold
MPNC, cascode of the bn1 branch at the density
of the PMOS cascodes} 700 10 0 0 0.25 0.25 {layer=8}

T {wake boost} 1140 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 -470 0 0 {name=MPB1 model=pfet_01v8 W=640 L=3 nf=32 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 1140 -470 0 0 {name=l16 lab=pbg}
N 1180 -560 1180 -500 {lab=avdd}
N 1180 -440 1180 -420 {lab=pb1}
C {devices/lab_wire.sym} 1180 -430 0 0 {name=l17 lab=pb1}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 -390 0 0 {name=MPBS1 model=pfet_01v8 W=40 L=0.15 nf=4 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 1140 -390 0 0 {name=l140 lab=boostb}
N 1180 -360 1180 -350 {lab=pbc}
C {devices/lab_wire.sym} 1180 -355 0 0 {name=l141 lab=pbc}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 -320 0 0 {name=MPB1C model=pfet_01v8 W=232 L=0.6 nf=16 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 1140 -320 0 0 {name=l18 lab=bp2}
N 1180 -290 1180 -265 {lab=bp1}
C {devices/lab_wire.sym} 1180 -280 0 0 {name=l19 lab=bp1}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 -235 0 0 {name=MBS1 model=nfet_01v8 W=4 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 1140 -235 0 0 {name=l20 lab=boost}
N 1180 -205 1180 -200 {lab=nb1}
N 1180 -200 1180 -195 {lab=nb1}
C {devices/lab_wire.sym} 1180 -200 0 0 {name=l21 lab=nb1}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 -165 0 0 {name=MB1 model=nfet_01v8 W=224 L=3 nf=16 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 1140 -165 0 0 {name=l22 lab=nbg}
N 1180 -135 1180 -120 {lab=avss}
T {MPB1 and MPB1C, two copies of the bp1 diode and its cascode,
so the boost holds bp1 at its final level and triples its gm
MB1, two copies of MN1, 160 uA slews bp1 and vctl (55 pF)
MPBS1, above the cascode, so no drain on bp1 swings when it opens
MPBS1 and MBS1 open together on the sharp edges of boostb and boost} 1140 -60 0 0 0.25 0.25 {layer=8}

C {devices/lab_pin.sym} 3060 -560 0 0 {name=l128 lab=nd}
N 3060 -560 3060 -550 {lab=nd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 -520 2 0 {name=CK model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 3060 -490 3060 -480 {lab=en}
C {devices/lab_pin.sym} 3060 -480 0 0 {name=l129 lab=en}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 -330 0 0 {name=MBG model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 1240 -330 0 0 {name=l130 lab=boost}
N 1280 -380 1280 -360 {lab=nd}
C {devices/lab_pin.sym} 1280 -380 0 0 {name=l131 lab=nd}
N 1280 -300 1280 -250 {lab=nbg}
C {devices/lab_wire.sym} 1280 -275 0 0 {name=l132 lab=nbg}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 -220 0 0 {name=MBZ model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 1240 -220 0 0 {name=l133 lab=boostb}
N 1280 -190 1280 -120 {lab=avss}
T {CK, 1 pF from en lifts nd by about 0.5 V, so the
mirrors start before iref alone could charge them
MBG and MBZ take the gate of MB1 off nd when the
boost ends, so nd keeps its charge
MPG and MPU do the same for MPB1 on bp1, and
no boost drain swings when the boost ends} 3020 -420 0 0 0.25 0.25 {layer=8}
T {wake boost, nd lift and gate pull-up} 3020 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 -460 0 0 {name=MPG model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 1240 -460 0 0 {name=l134 lab=boost}
N 1280 -490 1280 -500 {lab=bp1}
C {devices/lab_pin.sym} 1280 -500 0 1 {name=l135 lab=bp1}
N 1280 -430 1280 -420 {lab=pbg}
C {devices/lab_pin.sym} 1280 -420 0 1 {name=l136 lab=pbg}
C {sky130_fd_pr/pfet3_01v8.sym} 3240 -520 0 0 {name=MPU model=pfet_01v8 W=4 L=0.25 nf=1 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 3220 -520 0 0 {name=l137 lab=boost}
N 3260 -550 3260 -560 {lab=avdd}
C {devices/lab_pin.sym} 3260 -560 0 1 {name=l138 lab=avdd}
N 3260 -490 3260 -480 {lab=pbg}
C {devices/lab_pin.sym} 3260 -480 0 1 {name=l139 lab=pbg}

T {line source, eight units} 1340 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 -460 0 0 {name=MPL model=pfet_01v8 W=320 L=3 nf=8 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 1360 -460 0 0 {name=l23 lab=bp1}
N 1400 -560 1400 -490 {lab=avdd}
N 1400 -430 1400 -390 {lab=nlp}
C {devices/lab_wire.sym} 1400 -410 0 0 {name=l24 lab=nlp}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 -360 0 0 {name=MPLC model=pfet_01v8 W=116 L=0.6 nf=8 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 1360 -360 0 0 {name=l25 lab=bp2}
N 1400 -330 1400 -315 {lab=nl}
N 1400 -315 1400 -300 {lab=nl}
C {devices/lab_wire.sym} 1400 -315 0 0 {name=l26 lab=nl}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 -270 0 0 {name=MNLC model=nfet_01v8 W=88 L=1 nf=8 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 1360 -270 0 0 {name=l27 lab=bn1}
N 1400 -240 1400 -225 {lab=nlx}
N 1400 -225 1400 -210 {lab=nlx}
C {devices/lab_wire.sym} 1400 -225 0 0 {name=l28 lab=nlx}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 -180 0 0 {name=MNL model=nfet_01v8 W=80 L=3 nf=8 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 1360 -180 0 0 {name=l29 lab=nl}
N 1400 -150 1400 -120 {lab=avss}
T {MPL, 80 uA charges both lines (14 pF) in 0.15 us
MPLC, the density of the PMOS cascodes
MNLC, low-voltage cascode at the density of the output cascodes
MNL, eight units of 10 um at the density of the tail and sinks} 1340 10 0 0 0.25 0.25 {layer=8}

T {tail line} 1640 -640 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 1700 -510 0 0 {name=l30 lab=nl}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 -480 2 0 {name=RT1 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
N 1700 -450 1700 -430 {lab=rt1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 -400 2 0 {name=RT2 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
N 1700 -370 1700 -350 {lab=rt2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 -320 2 0 {name=RT3 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
N 1700 -290 1700 -270 {lab=rt3}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 -240 2 0 {name=RT4 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
N 1700 -210 1700 -190 {lab=rt4}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 -160 2 0 {name=RT5 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
N 1700 -130 1700 -100 {lab=tailg}
C {devices/lab_pin.sym} 1720 -480 0 1 {name=l31 lab=avss}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l32 lab=avss}
C {devices/lab_pin.sym} 1720 -320 0 1 {name=l33 lab=avss}
C {devices/lab_pin.sym} 1720 -240 0 1 {name=l34 lab=avss}
C {devices/lab_pin.sym} 1720 -160 0 1 {name=l35 lab=avss}
T {five segments, 1 MOhm with
2.5 pF of line, 1.1 us at fast} 1640 -610 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet3_01v8.sym} 1920 -310 0 1 {name=MTB1 model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2080 -310 2 1 {name=MTB2 model=pfet_01v8 W=2 L=0.25 nf=1 mult=1 body=avdd spiceprefix=X}
N 1900 -340 2000 -340 {lab=nl}
N 2000 -340 2100 -340 {lab=nl}
N 1900 -280 2000 -280 {lab=tailg}
N 2000 -280 2100 -280 {lab=tailg}
C {devices/lab_pin.sym} 1940 -310 0 1 {name=l36 lab=byp}
C {devices/lab_pin.sym} 2060 -310 0 0 {name=l37 lab=bypb}
N 2000 -340 2000 -380 {lab=nl}
C {devices/lab_pin.sym} 2000 -380 0 0 {name=l38 lab=nl}
N 2000 -280 2000 -100 {lab=tailg}
T {shorts the line
while waking} 1960 -440 0 0 0.25 0.25 {layer=8}
N 1700 -100 1840 -100 {lab=tailg}
N 1840 -100 2000 -100 {lab=tailg}
N 2000 -100 2140 -100 {lab=tailg}
C {devices/iopin.sym} 2140 -100 0 0 {name=port9 lab=tailg}
C {devices/capa.sym} 1840 -70 0 0 {name=C2 value=50f}
C {devices/lab_pin.sym} 1840 -40 0 0 {name=l39 lab=avss}
T {estimated wire load,
routing to the OTA} 1860 -20 0 0 0.25 0.25 {layer=8}

T {sink line} 2240 -640 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 2300 -510 0 0 {name=l40 lab=nl}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -480 2 0 {name=RS1 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
N 2300 -450 2300 -430 {lab=rs1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -400 2 0 {name=RS2 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
N 2300 -370 2300 -100 {lab=sinkg}
C {devices/lab_pin.sym} 2320 -480 0 1 {name=l41 lab=avss}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l42 lab=avss}
T {two segments, 0.4 MOhm
with 6 pF of line} 2240 -610 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet3_01v8.sym} 2440 -310 0 1 {name=MSB1 model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2600 -310 2 1 {name=MSB2 model=pfet_01v8 W=2 L=0.25 nf=1 mult=1 body=avdd spiceprefix=X}
N 2420 -340 2520 -340 {lab=nl}
N 2520 -340 2620 -340 {lab=nl}
N 2420 -280 2520 -280 {lab=sinkg}
N 2520 -280 2620 -280 {lab=sinkg}
C {devices/lab_pin.sym} 2460 -310 0 1 {name=l43 lab=byp}
C {devices/lab_pin.sym} 2580 -310 0 0 {name=l44 lab=bypb}
N 2520 -340 2520 -380 {lab=nl}
C {devices/lab_pin.sym} 2520 -380 0 0 {name=l45 lab=nl}
N 2520 -280 2520 -100 {lab=sinkg}
T {shorts the line
while waking} 2480 -440 0 0 0.25 0.25 {layer=8}
N 2300 -100 2400 -100 {lab=sinkg}
N 2400 -100 2520 -100 {lab=sinkg}
N 2520 -100 2660 -100 {lab=sinkg}
C {devices/iopin.sym} 2660 -100 0 0 {name=port10 lab=sinkg}
C {devices/capa.sym} 2400 -70 0 0 {name=C3 value=50f}
C {devices/lab_pin.sym} 2400 -40 0 0 {name=l46 lab=avss}
T {estimated wire load,
routing to the OTA} 2420 -20 0 0 0.25 0.25 {layer=8}

T {bias outputs} 2840 -640 0 0 0.4 0.4 {}
C {devices/iopin.sym} 2860 -560 0 0 {name=port6 lab=bp1}
C {devices/iopin.sym} 2860 -520 0 0 {name=port7 lab=bp2}
C {devices/iopin.sym} 2860 -480 0 0 {name=port8 lab=bn1}

T {enable and bypass inverters} 40 160 0 0 0.4 0.4 {}
C {devices/iopin.sym} 100 310 0 1 {name=port4 lab=en}
N 100 310 140 310 {lab=en}
N 140 310 140 260 {lab=en}
N 140 260 180 260 {lab=en}
N 140 310 140 360 {lab=en}
N 140 360 180 360 {lab=en}
C {sky130_fd_pr/pfet3_01v8.sym} 200 260 0 0 {name=MEI2 model=pfet_01v8 W=2 L=0.25 nf=1 mult=1 body=avdd spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 360 0 0 {name=MEI1 model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
N 220 230 220 210 {lab=avdd}
C {devices/lab_pin.sym} 220 210 0 0 {name=l47 lab=avdd}
N 220 290 220 310 {lab=enb}
N 220 310 220 330 {lab=enb}
N 220 310 320 310 {lab=enb}
C {devices/lab_pin.sym} 320 310 0 1 {name=l48 lab=enb}
N 220 390 220 410 {lab=avss}
C {devices/lab_pin.sym} 220 410 0 0 {name=l49 lab=avss}

C {devices/iopin.sym} 460 310 0 1 {name=port5 lab=byp}
N 460 310 500 310 {lab=byp}
N 500 310 500 260 {lab=byp}
N 500 260 540 260 {lab=byp}
N 500 310 500 360 {lab=byp}
N 500 360 540 360 {lab=byp}
C {sky130_fd_pr/pfet3_01v8.sym} 560 260 0 0 {name=MBI2 model=pfet_01v8 W=2 L=0.25 nf=1 mult=1 body=avdd spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 560 360 0 0 {name=MBI1 model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
N 580 230 580 210 {lab=avdd}
C {devices/lab_pin.sym} 580 210 0 0 {name=l50 lab=avdd}
N 580 290 580 310 {lab=bypb}
N 580 310 580 330 {lab=bypb}
N 580 310 680 310 {lab=bypb}
C {devices/lab_pin.sym} 680 310 0 1 {name=l51 lab=bypb}
N 580 390 580 410 {lab=avss}
C {devices/lab_pin.sym} 580 410 0 0 {name=l52 lab=avss}
T {logic inverters} 40 460 0 0 0.25 0.25 {layer=8}

T {wake one-shot, ends about 0.13 us after bp1 has arrived} 900 160 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l53 lab=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 980 300 0 0 {name=MPD model=pfet_01v8 W=14 L=3 nf=1 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 960 300 0 0 {name=l54 lab=bp1}
N 1000 330 1000 360 {lab=dly}
N 1000 360 1100 360 {lab=dly}
N 1100 360 1320 360 {lab=dly}
N 1320 360 1380 360 {lab=dly}
C {devices/lab_wire.sym} 1060 360 0 0 {name=l55 lab=dly}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 390 2 0 {name=CDLY model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l56 lab=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 390 0 0 {name=MDR model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 1280 390 0 0 {name=l57 lab=enb}
N 1320 420 1320 440 {lab=avss}
C {devices/lab_pin.sym} 1320 440 0 0 {name=l58 lab=avss}
T {MPD, a copy of the sources at 14/3 um, charges CDLY once bp1 is near its
level, so the boost ends a set time after bp1 arrives at every corner and
the bias has about 0.25 us to recover before byp opens
CDLY, 1 pF, the first inverter trips near half the supply
MDR empties the delay in power-down} 900 480 0 0 0.25 0.25 {layer=8}

N 1380 360 1420 360 {lab=dly}
N 1420 360 1420 310 {lab=dly}
N 1420 310 1460 310 {lab=dly}
N 1420 360 1420 410 {lab=dly}
N 1420 410 1460 410 {lab=dly}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 310 0 0 {name=MDI2 model=pfet_01v8 W=2 L=0.25 nf=1 mult=1 body=avdd spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 410 0 0 {name=MDI1 model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
N 1500 280 1500 260 {lab=avdd}
C {devices/lab_pin.sym} 1500 260 0 0 {name=l59 lab=avdd}
N 1500 340 1500 360 {lab=dlyb}
N 1500 360 1500 380 {lab=dlyb}
N 1500 360 1600 360 {lab=dlyb}
C {devices/lab_pin.sym} 1600 360 0 1 {name=l60 lab=dlyb}
N 1500 440 1500 460 {lab=avss}
C {devices/lab_pin.sym} 1500 460 0 0 {name=l61 lab=avss}

C {sky130_fd_pr/pfet3_01v8.sym} 1780 300 0 0 {name=MDN3 model=pfet_01v8 W=4 L=0.25 nf=1 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 1760 300 0 0 {name=l62 lab=en}
N 1800 270 1800 250 {lab=avdd}
C {devices/lab_pin.sym} 1800 250 0 0 {name=l63 lab=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2020 300 0 0 {name=MDN4 model=pfet_01v8 W=4 L=0.25 nf=1 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 2000 300 0 0 {name=l64 lab=dlys}
N 2040 270 2040 250 {lab=avdd}
C {devices/lab_pin.sym} 2040 250 0 0 {name=l65 lab=avdd}
N 1800 330 1800 350 {lab=boostb}
N 1800 350 2040 350 {lab=boostb}
N 2040 330 2040 350 {lab=boostb}
N 2040 350 2240 350 {lab=boostb}
N 1800 350 1800 370 {lab=boostb}
C {devices/lab_wire.sym} 2160 350 0 0 {name=l66 lab=boostb}
C {sky130_fd_pr/nfet3_01v8.sym} 1780 400 0 0 {name=MDN1 model=nfet_01v8 W=4 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 1760 400 0 0 {name=l67 lab=en}
N 1800 430 1800 445 {lab=bs1}
N 1800 445 1800 460 {lab=bs1}
C {devices/lab_wire.sym} 1800 445 0 0 {name=l68 lab=bs1}
C {sky130_fd_pr/nfet3_01v8.sym} 1780 490 0 0 {name=MDN2 model=nfet_01v8 W=4 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 1760 490 0 0 {name=l69 lab=dlys}
N 1800 520 1800 540 {lab=avss}
C {devices/lab_pin.sym} 1800 540 0 0 {name=l70 lab=avss}
T {boost while en is high and
the delay has not run out} 1840 470 0 0 0.25 0.25 {layer=8}

N 2240 350 2280 350 {lab=boostb}
N 2280 350 2280 300 {lab=boostb}
N 2280 300 2320 300 {lab=boostb}
N 2280 350 2280 400 {lab=boostb}
N 2280 400 2320 400 {lab=boostb}
C {sky130_fd_pr/pfet3_01v8.sym} 2340 300 0 0 {name=MDI4 model=pfet_01v8 W=4 L=0.25 nf=1 mult=1 body=avdd spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2340 400 0 0 {name=MDI3 model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
N 2360 270 2360 250 {lab=avdd}
C {devices/lab_pin.sym} 2360 250 0 0 {name=l71 lab=avdd}
N 2360 330 2360 350 {lab=boost}
N 2360 350 2360 370 {lab=boost}
N 2360 350 2460 350 {lab=boost}
C {devices/lab_pin.sym} 2460 350 0 1 {name=l72 lab=boost}
N 2360 430 2360 450 {lab=avss}
C {devices/lab_pin.sym} 2360 450 0 0 {name=l73 lab=avss}

C {devices/lab_pin.sym} 1700 650 0 0 {name=l142 lab=dlyb}
N 1700 650 1740 650 {lab=dlyb}
N 1740 650 1740 600 {lab=dlyb}
N 1740 600 1780 600 {lab=dlyb}
N 1740 650 1740 700 {lab=dlyb}
N 1740 700 1780 700 {lab=dlyb}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 600 0 0 {name=MDI6 model=pfet_01v8 W=2 L=0.25 nf=1 mult=1 body=avdd spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 700 0 0 {name=MDI5 model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
N 1820 570 1820 550 {lab=avdd}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l143 lab=avdd}
N 1820 630 1820 650 {lab=dlyc}
N 1820 650 1820 670 {lab=dlyc}
N 1820 650 1920 650 {lab=dlyc}
C {devices/lab_pin.sym} 1920 650 0 1 {name=l144 lab=dlyc}
N 1820 730 1820 750 {lab=avss}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l145 lab=avss}
C {devices/lab_pin.sym} 2000 650 0 0 {name=l146 lab=dlyc}
N 2000 650 2040 650 {lab=dlyc}
N 2040 650 2040 600 {lab=dlyc}
N 2040 600 2080 600 {lab=dlyc}
N 2040 650 2040 700 {lab=dlyc}
N 2040 700 2080 700 {lab=dlyc}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 600 0 0 {name=MDI8 model=pfet_01v8 W=2 L=0.25 nf=1 mult=1 body=avdd spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 700 0 0 {name=MDI7 model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
N 2120 570 2120 550 {lab=avdd}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l147 lab=avdd}
N 2120 630 2120 650 {lab=dlys}
N 2120 650 2120 670 {lab=dlys}
N 2120 650 2220 650 {lab=dlys}
C {devices/lab_pin.sym} 2220 650 0 1 {name=l148 lab=dlys}
N 2120 730 2120 750 {lab=avss}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l149 lab=avss}
T {two inverters square the slow edge of dlyb, so boostb
and boost switch within a fraction of a nanosecond} 1700 790 0 0 0.25 0.25 {layer=8}

T {power-down pulls} 40 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8.sym} 200 680 0 0 {name=MP1 model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
N 220 650 220 620 {lab=nd}
C {devices/lab_pin.sym} 220 620 0 0 {name=l74 lab=nd}
C {devices/lab_pin.sym} 180 680 0 0 {name=l75 lab=enb}
N 220 710 220 740 {lab=avss}
C {devices/lab_pin.sym} 220 740 0 0 {name=l76 lab=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 460 680 0 0 {name=MP2 model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
N 480 650 480 620 {lab=tailg}
C {devices/lab_pin.sym} 480 620 0 0 {name=l77 lab=tailg}
C {devices/lab_pin.sym} 440 680 0 0 {name=l78 lab=enb}
N 480 710 480 740 {lab=avss}
C {devices/lab_pin.sym} 480 740 0 0 {name=l79 lab=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 720 680 0 0 {name=MP3 model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
N 740 650 740 620 {lab=sinkg}
C {devices/lab_pin.sym} 740 620 0 0 {name=l80 lab=sinkg}
C {devices/lab_pin.sym} 700 680 0 0 {name=l81 lab=enb}
N 740 710 740 740 {lab=avss}
C {devices/lab_pin.sym} 740 740 0 0 {name=l82 lab=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 980 680 0 0 {name=MP4 model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
N 1000 650 1000 620 {lab=bn1}
C {devices/lab_pin.sym} 1000 620 0 0 {name=l83 lab=bn1}
C {devices/lab_pin.sym} 960 680 0 0 {name=l84 lab=enb}
N 1000 710 1000 740 {lab=avss}
C {devices/lab_pin.sym} 1000 740 0 0 {name=l85 lab=avss}
C {sky130_fd_pr/pfet3_01v8.sym} 1240 680 0 0 {name=MP5 model=pfet_01v8 W=2 L=0.25 nf=1 mult=1 body=avdd spiceprefix=X}
N 1260 650 1260 620 {lab=avdd}
C {devices/lab_pin.sym} 1260 620 0 0 {name=l86 lab=avdd}
C {devices/lab_pin.sym} 1220 680 0 0 {name=l87 lab=en}
N 1260 710 1260 740 {lab=bp1}
C {devices/lab_pin.sym} 1260 740 0 0 {name=l88 lab=bp1}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 680 0 0 {name=MP6 model=pfet_01v8 W=2 L=0.25 nf=1 mult=1 body=avdd spiceprefix=X}
N 1520 650 1520 620 {lab=avdd}
C {devices/lab_pin.sym} 1520 620 0 0 {name=l89 lab=avdd}
C {devices/lab_pin.sym} 1480 680 0 0 {name=l90 lab=en}
N 1520 710 1520 740 {lab=bp2}
C {devices/lab_pin.sym} 1520 740 0 0 {name=l91 lab=bp2}
T {mirrors, tail without waiting for the line, sinks, NMOS cascodes,
sources and PMOS cascodes off in power-down} 40 780 0 0 0.25 0.25 {layer=8}

T {common-mode divider, 12 equal units} 2600 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2680 200 0 0 {name=MDT model=pfet_01v8 W=10 L=0.25 nf=2 mult=1 body=avdd spiceprefix=X}
C {devices/lab_pin.sym} 2660 200 0 0 {name=l92 lab=enb}
N 2700 170 2700 150 {lab=avdd}
C {devices/lab_pin.sym} 2700 150 0 0 {name=l93 lab=avdd}
N 2700 230 2700 250 {lab=dtop}
C {devices/lab_wire.sym} 2700 240 0 0 {name=l94 lab=dtop}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 280 2 0 {name=RD1 model=res_high_po_1p41 L=11 mult=1 spiceprefix=X}
N 2700 310 2700 330 {lab=d1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 360 2 0 {name=RD2 model=res_high_po_1p41 L=11 mult=1 spiceprefix=X}
N 2700 390 2700 410 {lab=d2}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 440 2 0 {name=RD3 model=res_high_po_1p41 L=11 mult=1 spiceprefix=X}
N 2700 470 2700 490 {lab=d3}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 520 2 0 {name=RD4 model=res_high_po_1p41 L=11 mult=1 spiceprefix=X}
N 2700 550 2700 570 {lab=vsum}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 600 2 0 {name=RD5 model=res_high_po_1p41 L=11 mult=1 spiceprefix=X}
N 2700 630 2700 640 {lab=d5}
N 2700 640 2700 650 {lab=d5}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 680 2 0 {name=RD6 model=res_high_po_1p41 L=11 mult=1 spiceprefix=X}
N 2700 710 2700 720 {lab=vcmi}
N 2700 720 2700 730 {lab=vcmi}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 760 2 0 {name=RD7 model=res_high_po_1p41 L=11 mult=1 spiceprefix=X}
N 2700 790 2700 810 {lab=d7}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 840 2 0 {name=RD8 model=res_high_po_1p41 L=11 mult=1 spiceprefix=X}
N 2700 870 2700 890 {lab=d8}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 920 2 0 {name=RD9 model=res_high_po_1p41 L=11 mult=1 spiceprefix=X}
N 2700 950 2700 970 {lab=d9}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 1000 2 0 {name=RD10 model=res_high_po_1p41 L=11 mult=1 spiceprefix=X}
N 2700 1030 2700 1050 {lab=d10}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 1080 2 0 {name=RD11 model=res_high_po_1p41 L=11 mult=1 spiceprefix=X}
N 2700 1110 2700 1130 {lab=d11}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 1160 2 0 {name=RD12 model=res_high_po_1p41 L=11 mult=1 spiceprefix=X}
N 2700 1190 2700 1210 {lab=dbot}
C {devices/lab_wire.sym} 2700 1200 0 0 {name=l95 lab=dbot}
C {sky130_fd_pr/nfet3_01v8.sym} 2680 1240 0 0 {name=MDB model=nfet_01v8 W=5 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {devices/lab_pin.sym} 2660 1240 0 0 {name=l96 lab=en}
N 2700 1270 2700 1290 {lab=avss}
C {devices/lab_pin.sym} 2700 1290 0 0 {name=l97 lab=avss}
C {devices/lab_pin.sym} 2720 280 0 1 {name=l98 lab=avss}
C {devices/lab_pin.sym} 2720 360 0 1 {name=l99 lab=avss}
C {devices/lab_pin.sym} 2720 440 0 1 {name=l100 lab=avss}
C {devices/lab_pin.sym} 2720 520 0 1 {name=l101 lab=avss}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l102 lab=avss}
C {devices/lab_pin.sym} 2720 680 0 1 {name=l103 lab=avss}
C {devices/lab_pin.sym} 2720 760 0 1 {name=l104 lab=avss}
C {devices/lab_pin.sym} 2720 840 0 1 {name=l105 lab=avss}
C {devices/lab_pin.sym} 2720 920 0 1 {name=l106 lab=avss}
C {devices/lab_pin.sym} 2720 1000 0 1 {name=l107 lab=avss}
C {devices/lab_pin.sym} 2720 1080 0 1 {name=l108 lab=avss}
C {devices/lab_pin.sym} 2720 1160 0 1 {name=l109 lab=avss}
T {MDT and MDB, series switches,
10 Ohm against 30 kOhm
RD, 2.5 kOhm units, wide
for matching} 2400 160 0 0 0.25 0.25 {layer=8}

N 2700 560 2860 560 {lab=vsum}
N 2860 560 2960 560 {lab=vsum}
N 2960 560 3060 560 {lab=vsum}
C {devices/iopin.sym} 3060 560 0 0 {name=port13 lab=vsum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 590 2 0 {name=CV2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2860 620 0 0 {name=l110 lab=avss}
C {devices/capa.sym} 2960 590 0 0 {name=C5 value=30f}
C {devices/lab_pin.sym} 2960 620 0 0 {name=l111 lab=avss}
T {vsum, 2/3 of avdd, so the tail keeps its margin
with the input common mode at vcm + 0.1 V} 2760 500 0 0 0.25 0.25 {layer=8}

N 2700 720 2860 720 {lab=vcmi}
N 2860 720 2960 720 {lab=vcmi}
N 2960 720 3040 720 {lab=vcmi}
N 3040 720 3160 720 {lab=vcmi}
N 3040 720 3040 690 {lab=vcmi}
C {devices/iopin.sym} 3040 690 0 0 {name=port12 lab=vcmi}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 750 2 0 {name=CV1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2860 780 0 0 {name=l112 lab=avss}
C {devices/capa.sym} 2960 750 0 0 {name=C4 value=50f}
C {devices/lab_pin.sym} 2960 780 0 0 {name=l113 lab=avss}
T {vcmi, 1/2 of avdd
CV1 and CV2, 1 pF each, hold vcmi through the
CMFB charge and vsum through the reset charge
C4 and C5, estimated wire loads, routing
to the CMFB and the switches} 2760 820 0 0 0.25 0.25 {layer=8}

T {pin gate, open while byp is closed} 3100 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3180 750 2 0 {name=MVN model=nfet_01v8_lvt W=2 L=0.15 nf=1 mult=1 body=avss spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3340 750 0 0 {name=MVP model=pfet_01v8_lvt W=4 L=0.35 nf=1 mult=1 body=avdd spiceprefix=X}
N 3160 720 3260 720 {lab=vcmi}
N 3260 720 3360 720 {lab=vcmi}
N 3160 780 3260 780 {lab=vcm}
N 3260 780 3360 780 {lab=vcm}
C {devices/lab_pin.sym} 3200 750 0 1 {name=l114 lab=bypb}
C {devices/lab_pin.sym} 3320 750 0 0 {name=l115 lab=byp}
N 3260 780 3260 840 {lab=vcm}
C {devices/lab_pin.sym} 3260 840 0 0 {name=l116 lab=vcm}
T {while the bias wakes, the CMFB preset
pulls vcmi and must not move the pin,
lvt passes mid-rail at slow} 3100 880 0 0 0.25 0.25 {layer=8}

T {vcm keep-alive, on in power-down too} 3420 80 0 0 0.4 0.4 {}
N 3560 250 3560 220 {lab=avdd}
C {devices/lab_pin.sym} 3560 220 0 0 {name=l117 lab=avdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 3560 280 2 0 {name=RK1 model=res_high_po_0p35 L=1000 mult=1 spiceprefix=X}
N 3560 310 3560 330 {lab=rk1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3560 360 2 0 {name=RK2 model=res_high_po_0p35 L=1000 mult=1 spiceprefix=X}
N 3560 390 3560 410 {lab=rk2}
C {sky130_fd_pr/res_high_po_0p35.sym} 3560 440 2 0 {name=RK3 model=res_high_po_0p35 L=1000 mult=1 spiceprefix=X}
N 3560 470 3560 480 {lab=vcm}
N 3560 480 3560 490 {lab=vcm}
C {sky130_fd_pr/res_high_po_0p35.sym} 3560 520 2 0 {name=RK4 model=res_high_po_0p35 L=1000 mult=1 spiceprefix=X}
N 3560 550 3560 570 {lab=rk4}
C {sky130_fd_pr/res_high_po_0p35.sym} 3560 600 2 0 {name=RK5 model=res_high_po_0p35 L=1000 mult=1 spiceprefix=X}
N 3560 630 3560 650 {lab=rk5}
C {sky130_fd_pr/res_high_po_0p35.sym} 3560 680 2 0 {name=RK6 model=res_high_po_0p35 L=1000 mult=1 spiceprefix=X}
N 3560 710 3560 740 {lab=avss}
C {devices/lab_pin.sym} 3560 740 0 0 {name=l118 lab=avss}
C {devices/lab_pin.sym} 3580 280 0 1 {name=l119 lab=avss}
C {devices/lab_pin.sym} 3580 360 0 1 {name=l120 lab=avss}
C {devices/lab_pin.sym} 3580 440 0 1 {name=l121 lab=avss}
C {devices/lab_pin.sym} 3580 520 0 1 {name=l122 lab=avss}
C {devices/lab_pin.sym} 3580 600 0 1 {name=l123 lab=avss}
C {devices/lab_pin.sym} 3580 680 0 1 {name=l124 lab=avss}
N 3560 480 3680 480 {lab=vcm}
N 3680 480 3760 480 {lab=vcm}
C {devices/iopin.sym} 3760 480 0 0 {name=port11 lab=vcm}
C {devices/capa.sym} 3680 510 0 0 {name=C6 value=30f}
C {devices/lab_pin.sym} 3680 540 0 0 {name=l125 lab=avss}
T {6 MOhm string holds vcm at avdd/2
in power-down, 0.4 uA at ff and 1.98 V
C6, estimated wire load, routing to the pin} 3420 120 0 0 0.25 0.25 {layer=8}
