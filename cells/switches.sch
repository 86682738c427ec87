v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* switches.sch  sampling switches, phase gating, gain decode, kick drivers
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {switches  sampling switches, phase gating, gain decode, kick drivers} 0 -420 0 0 0.6 0.6 {}
T {Logic PMOS are drawn at L = 0.25 um. At 0.15 um they leak about 50 nA/um at ff and 85 C, which alone would break the power-down budget.
Analog gates are LVT. Standard devices at ss, -20 C and 1.62 V leave a gate at 30 kOhm at mid-rail, and LVT keeps it near 2 kOhm.
Capacitors to avss are estimated wire loads, kept until the block is drawn.} 0 -360 0 0 0.3 0.3 {}

C {devices/iopin.sym} 20 0 0 1 {name=p1 lab=avdd}
C {devices/iopin.sym} 20 220 0 1 {name=p2 lab=avss}
C {devices/iopin.sym} 20 470 0 1 {name=p3 lab=p1}
C {devices/iopin.sym} 20 870 0 1 {name=p4 lab=p1d}
C {devices/iopin.sym} 20 1270 0 1 {name=p5 lab=p2}
C {devices/iopin.sym} 20 1730 0 1 {name=p6 lab=p2d}
C {devices/iopin.sym} 40 580 0 1 {name=p7 lab=clk_en}
C {devices/iopin.sym} 20 110 0 1 {name=p8 lab=hold}
C {devices/iopin.sym} 320 110 0 1 {name=p9 lab=byp}
C {devices/iopin.sym} 20 2310 0 1 {name=p10 lab=gs1}
C {devices/iopin.sym} 360 2310 0 1 {name=p11 lab=gs0}
C {devices/iopin.sym} 2560 160 0 1 {name=p12 lab=inp}
C {devices/iopin.sym} 2560 1160 0 1 {name=p13 lab=inn}
C {devices/iopin.sym} 3960 200 0 0 {name=p14 lab=sump}
C {devices/iopin.sym} 4460 200 0 0 {name=p15 lab=sumn}
C {devices/iopin.sym} 3600 160 0 0 {name=p16 lab=outp}
C {devices/iopin.sym} 3600 1820 0 0 {name=p17 lab=outn}
C {devices/iopin.sym} 4500 560 0 0 {name=p18 lab=vcm}
C {devices/iopin.sym} 4300 460 0 0 {name=p19 lab=vsum}
C {devices/iopin.sym} 3060 60 0 0 {name=p20 lab=bota_p}
C {devices/iopin.sym} 3060 280 0 0 {name=p21 lab=botb_p}
C {devices/iopin.sym} 3060 500 0 0 {name=p22 lab=botc_p}
C {devices/iopin.sym} 3060 720 0 0 {name=p23 lab=botd_p}
C {devices/iopin.sym} 3060 1060 0 0 {name=p24 lab=bota_n}
C {devices/iopin.sym} 3060 1280 0 0 {name=p25 lab=botb_n}
C {devices/iopin.sym} 3060 1500 0 0 {name=p26 lab=botc_n}
C {devices/iopin.sym} 3060 1720 0 0 {name=p27 lab=botd_n}
C {devices/iopin.sym} 3400 3500 0 0 {name=p28 lab=kt1a}
C {devices/iopin.sym} 3400 3540 0 0 {name=p29 lab=kt1b}
C {devices/iopin.sym} 3400 3580 0 0 {name=p30 lab=kt2a}
C {devices/iopin.sym} 3400 3620 0 0 {name=p31 lab=kt2b}
C {devices/iopin.sym} 3400 3660 0 0 {name=p32 lab=kt4a}
C {devices/iopin.sym} 3400 3700 0 0 {name=p33 lab=kt4b}
C {devices/iopin.sym} 3400 3740 0 0 {name=p34 lab=kt8a}
C {devices/iopin.sym} 3400 3780 0 0 {name=p35 lab=kt8b}
C {devices/iopin.sym} 3400 3820 0 0 {name=p36 lab=ks1a}
C {devices/iopin.sym} 3400 3860 0 0 {name=p37 lab=ks1b}
C {devices/iopin.sym} 3400 3900 0 0 {name=p38 lab=ks2a}
C {devices/iopin.sym} 3400 3940 0 0 {name=p39 lab=ks2b}
C {devices/iopin.sym} 3400 3980 0 0 {name=p40 lab=ks4a}
C {devices/iopin.sym} 3400 4020 0 0 {name=p41 lab=ks4b}
C {devices/iopin.sym} 3400 4060 0 0 {name=p42 lab=ks8a}
C {devices/iopin.sym} 3400 4100 0 0 {name=p43 lab=ks8b}
C {devices/iopin.sym} 1640 470 0 0 {name=p44 lab=p1o}
C {devices/iopin.sym} 1920 470 0 0 {name=p45 lab=p1bo}
C {devices/iopin.sym} 1640 1270 0 0 {name=p46 lab=p2o}
C {devices/iopin.sym} 1920 1270 0 0 {name=p47 lab=p2bo}
C {devices/iopin.sym} 760 2710 0 0 {name=p48 lab=cx}

T {phase gating and buffers} 0 -140 0 0 0.5 0.5 {layer=4}

T {hold and bypass} 0 -60 0 0 0.3 0.3 {layer=4}
N 20 0 560 0 {}
N 20 220 560 220 {}
C {sky130_fd_pr/pfet3_01v8.sym} 100 60 0 0 {name=MI2 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 100 160 0 0 {name=MI1 L=0.15 W=0.5 nf=1 body=avss}
N 120 0 120 30 {}
N 120 90 120 130 {}
N 120 190 120 220 {}
N 80 60 80 160 {}
N 20 110 80 110 {}
N 120 110 200 110 {}
C {devices/lab_pin.sym} 200 110 0 1 {name=l1 lab=holdb}
C {sky130_fd_pr/pfet3_01v8.sym} 400 60 0 0 {name=MI4 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 400 160 0 0 {name=MI3 L=0.15 W=0.5 nf=1 body=avss}
N 420 0 420 30 {}
N 420 90 420 130 {}
N 420 190 420 220 {}
N 380 60 380 160 {}
N 320 110 380 110 {}
N 420 110 500 110 {}
C {devices/lab_pin.sym} 500 110 0 1 {name=l2 lab=bypb}
T {logic inverters} 60 235 0 0 0.25 0.25 {}

T {reset phase} 0 300 0 0 0.3 0.3 {layer=4}
C {devices/lab_pin.sym} 20 360 0 0 {name=l3 lab=avdd}
C {devices/lab_pin.sym} 20 640 0 0 {name=l4 lab=avss}
N 20 360 2000 360 {}
N 20 640 2000 640 {}
C {sky130_fd_pr/pfet3_01v8.sym} 100 420 0 0 {name=MP1 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 300 420 0 0 {name=MP2 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 100 520 0 0 {name=MN1 L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 100 580 0 0 {name=MN2 L=0.15 W=1 nf=1 body=avss}
N 120 360 120 390 {}
N 320 360 320 390 {}
N 120 470 320 470 {}
N 120 450 120 490 {}
N 320 450 320 470 {}
N 120 610 120 640 {}
N 80 420 80 520 {}
N 20 470 80 470 {}
N 40 580 80 580 {}
C {devices/lab_pin.sym} 280 420 0 0 {name=l5 lab=clk_en}
N 320 470 480 470 {}
C {devices/lab_wire.sym} 420 470 0 0 {name=l6 lab=n1}
C {sky130_fd_pr/pfet3_01v8.sym} 500 420 0 0 {name=MP3 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 700 420 0 0 {name=MP4 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 500 520 0 0 {name=MN3 L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 500 580 0 0 {name=MN4 L=0.15 W=1 nf=1 body=avss}
N 520 360 520 390 {}
N 720 360 720 390 {}
N 520 470 720 470 {}
N 520 450 520 490 {}
N 720 450 720 470 {}
N 520 610 520 640 {}
N 480 420 480 520 {}
N 440 580 480 580 {}
C {devices/lab_pin.sym} 440 580 0 0 {name=l7 lab=holdb}
C {devices/lab_pin.sym} 680 420 0 0 {name=l8 lab=holdb}
N 720 470 880 470 {}
C {devices/lab_wire.sym} 820 470 0 0 {name=l9 lab=s1r}
C {sky130_fd_pr/pfet3_01v8.sym} 900 420 0 0 {name=MI6 L=0.25 W=2 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 900 520 0 0 {name=MI5 L=0.15 W=1 nf=1 body=avss}
N 920 360 920 390 {}
N 920 450 920 490 {}
N 920 550 920 640 {}
N 880 420 880 520 {}
N 920 470 1120 470 {}
C {devices/lab_wire.sym} 1060 470 0 0 {name=l10 lab=s1b}
C {sky130_fd_pr/pfet3_01v8.sym} 1140 420 0 0 {name=MI8 L=0.25 W=4 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 520 0 0 {name=MI7 L=0.15 W=2 nf=1 body=avss}
N 1160 360 1160 390 {}
N 1160 450 1160 490 {}
N 1160 550 1160 640 {}
N 1120 420 1120 520 {}
N 1160 470 1340 470 {}
C {devices/capa.sym} 1280 500 0 0 {name=C7 m=1 value=30f}
N 1280 530 1280 640 {}
C {devices/lab_pin.sym} 1340 470 0 1 {name=l11 lab=s1}
C {devices/lab_pin.sym} 1480 470 0 0 {name=l12 lab=s1b}
N 1480 470 1520 470 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1540 420 0 0 {name=MI26 L=0.25 W=2 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 520 0 0 {name=MI25 L=0.15 W=1 nf=1 body=avss}
N 1560 360 1560 390 {}
N 1560 450 1560 490 {}
N 1560 550 1560 640 {}
N 1520 420 1520 520 {}
N 1560 470 1640 470 {}
C {devices/lab_pin.sym} 1760 470 0 0 {name=l13 lab=s1}
N 1760 470 1800 470 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1820 420 0 0 {name=MI28 L=0.25 W=2 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 520 0 0 {name=MI27 L=0.15 W=1 nf=1 body=avss}
N 1840 360 1840 390 {}
N 1840 450 1840 490 {}
N 1840 550 1840 640 {}
N 1800 420 1800 520 {}
N 1840 470 1920 470 {}
T {p1 while clocks run} 60 655 0 0 0.25 0.25 {}
T {hold forces the reset phase} 460 655 0 0 0.25 0.25 {}
T {drives 6 reset gates and the CMFB} 860 655 0 0 0.25 0.25 {}
T {estimated
wire load} 1295 560 0 0 0.2 0.2 {}
T {phase 1 to the CMFB,
true and complement} 1500 655 0 0 0.25 0.25 {}

T {sampling phase} 0 700 0 0 0.3 0.3 {layer=4}
C {devices/lab_pin.sym} 20 760 0 0 {name=l14 lab=avdd}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l15 lab=avss}
N 20 760 1440 760 {}
N 20 1040 1440 1040 {}
C {sky130_fd_pr/pfet3_01v8.sym} 100 820 0 0 {name=MP5 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 300 820 0 0 {name=MP6 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 100 920 0 0 {name=MN5 L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 100 980 0 0 {name=MN6 L=0.15 W=1 nf=1 body=avss}
N 120 760 120 790 {}
N 320 760 320 790 {}
N 120 870 320 870 {}
N 120 850 120 890 {}
N 320 850 320 870 {}
N 120 1010 120 1040 {}
N 80 820 80 920 {}
N 20 870 80 870 {}
N 40 980 80 980 {}
C {devices/lab_pin.sym} 40 980 0 0 {name=l16 lab=clk_en}
C {devices/lab_pin.sym} 280 820 0 0 {name=l17 lab=clk_en}
N 320 870 480 870 {}
C {devices/lab_wire.sym} 420 870 0 0 {name=l18 lab=n1d}
C {sky130_fd_pr/pfet3_01v8.sym} 500 820 0 0 {name=MP7 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 700 820 0 0 {name=MP8 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 500 920 0 0 {name=MN7 L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 500 980 0 0 {name=MN8 L=0.15 W=1 nf=1 body=avss}
N 520 760 520 790 {}
N 720 760 720 790 {}
N 520 870 720 870 {}
N 520 850 520 890 {}
N 720 850 720 870 {}
N 520 1010 520 1040 {}
N 480 820 480 920 {}
N 440 980 480 980 {}
C {devices/lab_pin.sym} 440 980 0 0 {name=l19 lab=holdb}
C {devices/lab_pin.sym} 680 820 0 0 {name=l20 lab=holdb}
N 720 870 880 870 {}
C {devices/lab_wire.sym} 820 870 0 0 {name=l21 lab=s1dr}
C {sky130_fd_pr/pfet3_01v8.sym} 900 820 0 0 {name=MI10 L=0.25 W=4 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 900 920 0 0 {name=MI9 L=0.15 W=2 nf=1 body=avss}
N 920 760 920 790 {}
N 920 850 920 890 {}
N 920 950 920 1040 {}
N 880 820 880 920 {}
N 920 870 1120 870 {}
C {devices/lab_wire.sym} 1060 870 0 0 {name=l22 lab=s1db}
C {sky130_fd_pr/pfet3_01v8.sym} 1140 820 0 0 {name=MI12 L=0.25 W=8 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 920 0 0 {name=MI11 L=0.15 W=4 nf=1 body=avss}
N 1160 760 1160 790 {}
N 1160 850 1160 890 {}
N 1160 950 1160 1040 {}
N 1120 820 1120 920 {}
N 1160 870 1340 870 {}
C {devices/capa.sym} 1280 900 0 0 {name=C5 m=1 value=40f}
N 1280 930 1280 1040 {}
C {devices/lab_pin.sym} 1340 870 0 1 {name=l23 lab=s1d}
T {p1d while clocks run} 60 1055 0 0 0.25 0.25 {}
T {hold forces the sampling phase} 460 1055 0 0 0.25 0.25 {}
T {drives 8 input gates per side} 860 1055 0 0 0.25 0.25 {}
T {estimated
wire load} 1295 960 0 0 0.2 0.2 {}

T {amplify phase} 0 1100 0 0 0.3 0.3 {layer=4}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l24 lab=avdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l25 lab=avss}
N 20 1160 2000 1160 {}
N 20 1500 2000 1500 {}
C {sky130_fd_pr/pfet3_01v8.sym} 100 1220 0 0 {name=MP9 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 300 1220 0 0 {name=MP10 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 500 1220 0 0 {name=MP11 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 100 1320 0 0 {name=MN9 L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 100 1380 0 0 {name=MN10 L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 100 1440 0 0 {name=MN11 L=0.15 W=1 nf=1 body=avss}
N 120 1160 120 1190 {}
N 320 1160 320 1190 {}
N 520 1160 520 1190 {}
N 120 1250 120 1290 {}
N 320 1250 320 1270 {}
N 520 1250 520 1270 {}
N 120 1270 520 1270 {}
N 120 1470 120 1500 {}
N 80 1220 80 1320 {}
N 20 1270 80 1270 {}
N 40 1380 80 1380 {}
N 40 1440 80 1440 {}
C {devices/lab_pin.sym} 40 1380 0 0 {name=l26 lab=clk_en}
C {devices/lab_pin.sym} 40 1440 0 0 {name=l27 lab=holdb}
C {devices/lab_pin.sym} 280 1220 0 0 {name=l28 lab=clk_en}
C {devices/lab_pin.sym} 480 1220 0 0 {name=l29 lab=holdb}
N 520 1270 680 1270 {}
C {devices/lab_wire.sym} 620 1270 0 0 {name=l30 lab=n2}
C {sky130_fd_pr/pfet3_01v8.sym} 700 1220 0 0 {name=MI14 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 700 1320 0 0 {name=MI13 L=0.15 W=0.5 nf=1 body=avss}
N 720 1160 720 1190 {}
N 720 1250 720 1290 {}
N 720 1350 720 1500 {}
N 680 1220 680 1320 {}
N 720 1270 920 1270 {}
C {devices/lab_wire.sym} 860 1270 0 0 {name=l31 lab=s2r}
C {sky130_fd_pr/pfet3_01v8.sym} 940 1220 0 0 {name=MI16 L=0.25 W=2 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 940 1320 0 0 {name=MI15 L=0.15 W=1 nf=1 body=avss}
N 960 1160 960 1190 {}
N 960 1250 960 1290 {}
N 960 1350 960 1500 {}
N 920 1220 920 1320 {}
N 960 1270 1160 1270 {}
C {devices/lab_wire.sym} 1100 1270 0 0 {name=l32 lab=s2b}
C {sky130_fd_pr/pfet3_01v8.sym} 1180 1220 0 0 {name=MI18 L=0.25 W=4 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 1320 0 0 {name=MI17 L=0.15 W=2 nf=1 body=avss}
N 1200 1160 1200 1190 {}
N 1200 1250 1200 1290 {}
N 1200 1350 1200 1500 {}
N 1160 1220 1160 1320 {}
N 1200 1270 1380 1270 {}
C {devices/capa.sym} 1320 1300 0 0 {name=C8 m=1 value=30f}
N 1320 1330 1320 1500 {}
C {devices/lab_pin.sym} 1380 1270 0 1 {name=l33 lab=s2}
C {devices/lab_pin.sym} 1480 1270 0 0 {name=l34 lab=s2b}
N 1480 1270 1520 1270 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1540 1220 0 0 {name=MI30 L=0.25 W=2 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 1320 0 0 {name=MI29 L=0.15 W=1 nf=1 body=avss}
N 1560 1160 1560 1190 {}
N 1560 1250 1560 1290 {}
N 1560 1350 1560 1500 {}
N 1520 1220 1520 1320 {}
N 1560 1270 1640 1270 {}
C {devices/lab_pin.sym} 1760 1270 0 0 {name=l35 lab=s2}
N 1760 1270 1800 1270 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1820 1220 0 0 {name=MI32 L=0.25 W=2 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 1320 0 0 {name=MI31 L=0.15 W=1 nf=1 body=avss}
N 1840 1160 1840 1190 {}
N 1840 1250 1840 1290 {}
N 1840 1350 1840 1500 {}
N 1800 1220 1800 1320 {}
N 1840 1270 1920 1270 {}
T {amplify while clocks run and hold is low} 60 1515 0 0 0.25 0.25 {}
T {restores the
sense of amplify} 660 1515 0 0 0.25 0.25 {}
T {drives the kick logic and the CMFB} 900 1515 0 0 0.25 0.25 {}
T {estimated
wire load} 1335 1360 0 0 0.2 0.2 {}
T {phase 2 to the CMFB,
true and complement} 1500 1515 0 0 0.25 0.25 {}

T {delayed amplify phase} 0 1560 0 0 0.3 0.3 {layer=4}
C {devices/lab_pin.sym} 20 1620 0 0 {name=l36 lab=avdd}
C {devices/lab_pin.sym} 20 1960 0 0 {name=l37 lab=avss}
N 20 1620 1480 1620 {}
N 20 1960 1480 1960 {}
C {sky130_fd_pr/pfet3_01v8.sym} 100 1680 0 0 {name=MP12 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 300 1680 0 0 {name=MP13 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 500 1680 0 0 {name=MP14 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 100 1780 0 0 {name=MN12 L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 100 1840 0 0 {name=MN13 L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 100 1900 0 0 {name=MN14 L=0.15 W=1 nf=1 body=avss}
N 120 1620 120 1650 {}
N 320 1620 320 1650 {}
N 520 1620 520 1650 {}
N 120 1710 120 1750 {}
N 320 1710 320 1730 {}
N 520 1710 520 1730 {}
N 120 1730 520 1730 {}
N 120 1930 120 1960 {}
N 80 1680 80 1780 {}
N 20 1730 80 1730 {}
N 40 1840 80 1840 {}
N 40 1900 80 1900 {}
C {devices/lab_pin.sym} 40 1840 0 0 {name=l38 lab=clk_en}
C {devices/lab_pin.sym} 40 1900 0 0 {name=l39 lab=holdb}
C {devices/lab_pin.sym} 280 1680 0 0 {name=l40 lab=clk_en}
C {devices/lab_pin.sym} 480 1680 0 0 {name=l41 lab=holdb}
N 520 1730 680 1730 {}
C {devices/lab_wire.sym} 620 1730 0 0 {name=l42 lab=n2d}
C {sky130_fd_pr/pfet3_01v8.sym} 700 1680 0 0 {name=MI20 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 700 1780 0 0 {name=MI19 L=0.15 W=0.5 nf=1 body=avss}
N 720 1620 720 1650 {}
N 720 1710 720 1750 {}
N 720 1810 720 1960 {}
N 680 1680 680 1780 {}
N 720 1730 920 1730 {}
C {devices/lab_wire.sym} 860 1730 0 0 {name=l43 lab=s2dr}
C {sky130_fd_pr/pfet3_01v8.sym} 940 1680 0 0 {name=MI22 L=0.25 W=4 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 940 1780 0 0 {name=MI21 L=0.15 W=2 nf=1 body=avss}
N 960 1620 960 1650 {}
N 960 1710 960 1750 {}
N 960 1810 960 1960 {}
N 920 1680 920 1780 {}
N 960 1730 1160 1730 {}
C {devices/lab_wire.sym} 1100 1730 0 0 {name=l44 lab=s2db}
C {sky130_fd_pr/pfet3_01v8.sym} 1180 1680 0 0 {name=MI24 L=0.25 W=8 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 1780 0 0 {name=MI23 L=0.15 W=4 nf=1 body=avss}
N 1200 1620 1200 1650 {}
N 1200 1710 1200 1750 {}
N 1200 1810 1200 1960 {}
N 1160 1680 1160 1780 {}
N 1200 1730 1380 1730 {}
C {devices/capa.sym} 1320 1760 0 0 {name=C6 m=1 value=40f}
N 1320 1790 1320 1960 {}
C {devices/lab_pin.sym} 1380 1730 0 1 {name=l45 lab=s2d}
T {delayed amplify while clocks run and hold is low} 60 1975 0 0 0.25 0.25 {}
T {restores the sense
of delayed amplify} 660 1975 0 0 0.25 0.25 {}
T {drives the feedback and cross gates} 900 1975 0 0 0.25 0.25 {}
T {estimated
wire load} 1335 1820 0 0 0.2 0.2 {}

T {gain decode} 0 2060 0 0 0.5 0.5 {layer=4}
T {group selects} 0 2140 0 0 0.3 0.3 {layer=4}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l46 lab=avdd}
C {devices/lab_pin.sym} 20 2480 0 0 {name=l47 lab=avss}
N 20 2200 1360 2200 {}
N 20 2480 1360 2480 {}
C {sky130_fd_pr/pfet3_01v8.sym} 100 2260 0 0 {name=MI34 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 100 2360 0 0 {name=MI33 L=0.15 W=0.5 nf=1 body=avss}
N 120 2200 120 2230 {}
N 120 2290 120 2330 {}
N 120 2390 120 2480 {}
N 80 2260 80 2360 {}
N 20 2310 80 2310 {}
N 120 2310 200 2310 {}
C {devices/lab_pin.sym} 200 2310 0 1 {name=l48 lab=gs1b}
C {sky130_fd_pr/pfet3_01v8.sym} 440 2260 0 0 {name=MI36 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 440 2360 0 0 {name=MI35 L=0.15 W=0.5 nf=1 body=avss}
N 460 2200 460 2230 {}
N 460 2290 460 2330 {}
N 460 2390 460 2480 {}
N 420 2260 420 2360 {}
N 360 2310 420 2310 {}
N 460 2310 540 2310 {}
C {devices/lab_pin.sym} 540 2310 0 1 {name=l49 lab=gs0b}
C {sky130_fd_pr/pfet3_01v8.sym} 760 2260 0 0 {name=MP15 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 960 2260 0 0 {name=MP16 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 760 2360 0 0 {name=MN15 L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 760 2420 0 0 {name=MN16 L=0.15 W=1 nf=1 body=avss}
N 780 2200 780 2230 {}
N 980 2200 980 2230 {}
N 780 2290 780 2330 {}
N 980 2290 980 2310 {}
N 780 2310 980 2310 {}
N 780 2450 780 2480 {}
N 740 2260 740 2360 {}
N 680 2310 740 2310 {}
N 700 2420 740 2420 {}
C {devices/lab_pin.sym} 680 2310 0 0 {name=l50 lab=gs1}
C {devices/lab_pin.sym} 700 2420 0 0 {name=l51 lab=gs0}
C {devices/lab_pin.sym} 940 2260 0 0 {name=l52 lab=gs0}
N 980 2310 1140 2310 {}
C {devices/lab_wire.sym} 1080 2310 0 0 {name=l53 lab=selb}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 2260 0 0 {name=MI38 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 2360 0 0 {name=MI37 L=0.15 W=0.5 nf=1 body=avss}
N 1180 2200 1180 2230 {}
N 1180 2290 1180 2330 {}
N 1180 2390 1180 2480 {}
N 1140 2260 1140 2360 {}
N 1180 2310 1260 2310 {}
C {devices/lab_pin.sym} 1260 2310 0 1 {name=l54 lab=selbb}
T {logic inverters} 60 2495 0 0 0.25 0.25 {}
T {group b is feedback below gain 8} 720 2495 0 0 0.25 0.25 {}
T {logic inverter} 1120 2495 0 0 0.25 0.25 {}

C {devices/lab_pin.sym} 20 2600 0 0 {name=l55 lab=avdd}
C {devices/lab_pin.sym} 20 2880 0 0 {name=l56 lab=avss}
N 20 2600 1560 2600 {}
N 20 2880 1560 2880 {}
C {devices/lab_pin.sym} 40 2710 0 0 {name=l57 lab=gs1b}
N 40 2710 80 2710 {}
C {sky130_fd_pr/pfet3_01v8.sym} 100 2660 0 0 {name=MI40 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 100 2760 0 0 {name=MI39 L=0.15 W=0.5 nf=1 body=avss}
N 120 2600 120 2630 {}
N 120 2690 120 2730 {}
N 120 2790 120 2880 {}
N 80 2660 80 2760 {}
N 120 2710 320 2710 {}
C {devices/lab_wire.sym} 260 2710 0 0 {name=l58 lab=selcb}
C {sky130_fd_pr/pfet3_01v8.sym} 340 2660 0 0 {name=MI42 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 340 2760 0 0 {name=MI41 L=0.15 W=0.5 nf=1 body=avss}
N 360 2600 360 2630 {}
N 360 2690 360 2730 {}
N 360 2790 360 2880 {}
N 320 2660 320 2760 {}
N 360 2710 440 2710 {}
C {devices/lab_pin.sym} 440 2710 0 1 {name=l59 lab=selc}
C {devices/lab_pin.sym} 600 2710 0 0 {name=l60 lab=selcb}
N 600 2710 640 2710 {}
C {sky130_fd_pr/pfet3_01v8.sym} 660 2660 0 0 {name=MI46 L=0.25 W=2 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 660 2760 0 0 {name=MI45 L=0.15 W=1 nf=1 body=avss}
N 680 2600 680 2630 {}
N 680 2690 680 2730 {}
N 680 2790 680 2880 {}
N 640 2660 640 2760 {}
N 680 2710 760 2710 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 2660 0 0 {name=MP17 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 2660 0 0 {name=MP18 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 960 2760 0 0 {name=MN17 L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 960 2820 0 0 {name=MN18 L=0.15 W=1 nf=1 body=avss}
N 980 2600 980 2630 {}
N 1180 2600 1180 2630 {}
N 980 2690 980 2730 {}
N 1180 2690 1180 2710 {}
N 980 2710 1180 2710 {}
N 980 2850 980 2880 {}
N 940 2660 940 2760 {}
N 880 2710 940 2710 {}
N 900 2820 940 2820 {}
C {devices/lab_pin.sym} 880 2710 0 0 {name=l61 lab=gs1b}
C {devices/lab_pin.sym} 900 2820 0 0 {name=l62 lab=gs0b}
C {devices/lab_pin.sym} 1140 2660 0 0 {name=l63 lab=gs0b}
N 1180 2710 1340 2710 {}
C {devices/lab_wire.sym} 1280 2710 0 0 {name=l64 lab=seldb}
C {sky130_fd_pr/pfet3_01v8.sym} 1360 2660 0 0 {name=MI44 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1360 2760 0 0 {name=MI43 L=0.15 W=0.5 nf=1 body=avss}
N 1380 2600 1380 2630 {}
N 1380 2690 1380 2730 {}
N 1380 2790 1380 2880 {}
N 1340 2660 1340 2760 {}
N 1380 2710 1460 2710 {}
C {devices/lab_pin.sym} 1460 2710 0 1 {name=l65 lab=seld}
T {group c is feedback
at gains 1 and 2} 60 2895 0 0 0.25 0.25 {}
T {logic inverter} 300 2895 0 0 0.25 0.25 {}
T {extra output capacitance
at gains 1 and 2} 620 2895 0 0 0.25 0.25 {}
T {group d is feedback at gain 1} 920 2895 0 0 0.25 0.25 {}
T {logic inverter} 1320 2895 0 0 0.25 0.25 {}

T {feedback and cross enables} 1700 2060 0 0 0.5 0.5 {layer=4}
T {Each array runs over groups b, c, d in that order.} 1700 2140 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1760 2200 0 0 {name=l66 lab=avdd}
C {devices/lab_pin.sym} 1760 2480 0 0 {name=l67 lab=avss}
N 1760 2200 2560 2200 {}
N 1760 2480 2560 2480 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 2260 0 0 {name=MFBP1[2:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 2260 0 0 {name=MFBP2[2:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 2360 0 0 {name=MFBN1[2:0] L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 2420 0 0 {name=MFBN2[2:0] L=0.15 W=1 nf=1 body=avss}
N 1920 2200 1920 2230 {}
N 2120 2200 2120 2230 {}
N 1920 2290 1920 2330 {}
N 2120 2290 2120 2310 {}
N 1920 2310 2120 2310 {}
N 1920 2450 1920 2480 {}
N 1880 2260 1880 2360 {}
N 1820 2310 1880 2310 {}
N 1840 2420 1880 2420 {}
C {devices/lab_pin.sym} 1820 2310 0 0 {name=l68 lab=selb,selc,seld}
C {devices/lab_pin.sym} 1840 2420 0 0 {name=l69 lab=s2d}
C {devices/lab_pin.sym} 2080 2260 0 0 {name=l70 lab=s2d}
N 2120 2310 2280 2310 {}
C {devices/lab_wire.sym} 2260 2310 0 0 {name=l71 lab=fbbb,fbcb,fbdb}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 2260 0 0 {name=MFBPI[2:0] L=0.25 W=2 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 2360 0 0 {name=MFBNI[2:0] L=0.15 W=1 nf=1 body=avss}
N 2320 2200 2320 2230 {}
N 2320 2290 2320 2330 {}
N 2320 2390 2320 2480 {}
N 2280 2260 2280 2360 {}
N 2320 2310 2400 2310 {}
C {devices/lab_pin.sym} 2400 2310 0 1 {name=l72 lab=fbb,fbc,fbd}
T {feedback in amplify} 1860 2495 0 0 0.25 0.25 {}
T {gate drive} 2260 2495 0 0 0.25 0.25 {}

C {devices/lab_pin.sym} 1760 2600 0 0 {name=l73 lab=avdd}
C {devices/lab_pin.sym} 1760 2880 0 0 {name=l74 lab=avss}
N 1760 2600 2560 2600 {}
N 1760 2880 2560 2880 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 2660 0 0 {name=MCRP1[2:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 2660 0 0 {name=MCRP2[2:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 2760 0 0 {name=MCRN1[2:0] L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 2820 0 0 {name=MCRN2[2:0] L=0.15 W=1 nf=1 body=avss}
N 1920 2600 1920 2630 {}
N 2120 2600 2120 2630 {}
N 1920 2690 1920 2730 {}
N 2120 2690 2120 2710 {}
N 1920 2710 2120 2710 {}
N 1920 2850 1920 2880 {}
N 1880 2660 1880 2760 {}
N 1820 2710 1880 2710 {}
N 1840 2820 1880 2820 {}
C {devices/lab_pin.sym} 1820 2710 0 0 {name=l75 lab=selbb,selcb,seldb}
C {devices/lab_pin.sym} 1840 2820 0 0 {name=l76 lab=s2d}
C {devices/lab_pin.sym} 2080 2660 0 0 {name=l77 lab=s2d}
N 2120 2710 2280 2710 {}
C {devices/lab_wire.sym} 2260 2710 0 0 {name=l78 lab=crbb,crcb,crdb}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 2660 0 0 {name=MCRPI[2:0] L=0.25 W=2 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 2760 0 0 {name=MCRNI[2:0] L=0.15 W=1 nf=1 body=avss}
N 2320 2600 2320 2630 {}
N 2320 2690 2320 2730 {}
N 2320 2790 2320 2880 {}
N 2280 2660 2280 2760 {}
N 2320 2710 2400 2710 {}
C {devices/lab_pin.sym} 2400 2710 0 1 {name=l79 lab=crb,crc,crd}
T {cross short in amplify} 1860 2895 0 0 0.25 0.25 {}
T {gate drive} 2260 2895 0 0 0.25 0.25 {}

T {switch network} 2400 -140 0 0 0.5 0.5 {layer=4}
T {positive side} 2400 -60 0 0 0.3 0.3 {layer=4}
T {input gates, scaled with the units,
250 Ohm a unit against the 1 kOhm source} 2560 0 0 0 0.25 0.25 {}
T {feedback gates, pole well
above the loop crossover} 3160 0 0 0 0.25 0.25 {}
N 2560 160 2560 820 {}
N 3600 160 3600 960 {}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2700 130 0 0 {name=MT7 L=0.15 W=2 nf=1 body=avss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2900 130 2 1 {name=MT8 L=0.35 W=4 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3200 130 2 1 {name=MT24 L=0.35 W=4 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3440 130 0 0 {name=MT23 L=0.15 W=2 nf=1 body=avss}
N 2720 100 3460 100 {}
N 2560 160 2920 160 {}
N 3220 160 3600 160 {}
N 3060 60 3060 100 {}
C {devices/lab_pin.sym} 2680 130 0 0 {name=l80 lab=s1d}
C {devices/lab_pin.sym} 2880 130 0 0 {name=l81 lab=s1db}
C {devices/lab_pin.sym} 3180 130 0 0 {name=l82 lab=s2db}
C {devices/lab_pin.sym} 3420 130 0 0 {name=l83 lab=s2d}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2700 350 0 0 {name=MT9 L=0.15 W=2 nf=1 body=avss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2900 350 2 1 {name=MT10 L=0.35 W=4 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3200 350 2 1 {name=MT26 L=0.35 W=4 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3440 350 0 0 {name=MT25 L=0.15 W=2 nf=1 body=avss}
N 2720 320 3460 320 {}
N 2560 380 2920 380 {}
N 3220 380 3600 380 {}
N 3060 280 3060 320 {}
C {devices/lab_pin.sym} 2680 350 0 0 {name=l84 lab=s1d}
C {devices/lab_pin.sym} 2880 350 0 0 {name=l85 lab=s1db}
C {devices/lab_pin.sym} 3180 350 0 0 {name=l86 lab=fbbb}
C {devices/lab_pin.sym} 3420 350 0 0 {name=l87 lab=fbb}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2700 570 0 0 {name=MT11 L=0.15 W=4 nf=1 body=avss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2900 570 2 1 {name=MT12 L=0.35 W=8 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3200 570 2 1 {name=MT28 L=0.35 W=8 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3440 570 0 0 {name=MT27 L=0.15 W=4 nf=1 body=avss}
N 2720 540 3460 540 {}
N 2560 600 2920 600 {}
N 3220 600 3600 600 {}
N 3060 500 3060 540 {}
C {devices/lab_pin.sym} 2680 570 0 0 {name=l88 lab=s1d}
C {devices/lab_pin.sym} 2880 570 0 0 {name=l89 lab=s1db}
C {devices/lab_pin.sym} 3180 570 0 0 {name=l90 lab=fbcb}
C {devices/lab_pin.sym} 3420 570 0 0 {name=l91 lab=fbc}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2700 790 0 0 {name=MT13 L=0.15 W=8 nf=1 body=avss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2900 790 2 1 {name=MT14 L=0.35 W=16 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3200 790 2 1 {name=MT30 L=0.35 W=16 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3440 790 0 0 {name=MT29 L=0.15 W=8 nf=1 body=avss}
N 2720 760 3460 760 {}
N 2560 820 2920 820 {}
N 3220 820 3600 820 {}
N 3060 720 3060 760 {}
C {devices/lab_pin.sym} 2680 790 0 0 {name=l92 lab=s1d}
C {devices/lab_pin.sym} 2880 790 0 0 {name=l93 lab=s1db}
C {devices/lab_pin.sym} 3180 790 0 0 {name=l94 lab=fbdb}
C {devices/lab_pin.sym} 3420 790 0 0 {name=l95 lab=fbd}

C {devices/capa.sym} 3680 520 0 0 {name=C3 m=1 value=30f}
N 3600 490 3680 490 {}
C {devices/lab_pin.sym} 3680 550 0 1 {name=l96 lab=avss}
T {estimated
wire load} 3700 570 0 0 0.2 0.2 {}

T {output short, zeroes
the differential output} 3640 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3580 990 0 0 {name=MT5 L=0.15 W=2 nf=1 body=avss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3780 990 2 1 {name=MT6 L=0.35 W=4 nf=1 body=avdd}
N 3600 960 3800 960 {}
N 3600 1020 3800 1020 {}
C {devices/lab_pin.sym} 3560 990 0 0 {name=l97 lab=s1}
C {devices/lab_pin.sym} 3760 990 0 0 {name=l98 lab=s1b}

T {negative side} 2400 1000 0 0 0.3 0.3 {layer=4}
N 2560 1160 2560 1820 {}
N 3600 1020 3600 1820 {}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2700 1130 0 0 {name=MT15 L=0.15 W=2 nf=1 body=avss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2900 1130 2 1 {name=MT16 L=0.35 W=4 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3200 1130 2 1 {name=MT32 L=0.35 W=4 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3440 1130 0 0 {name=MT31 L=0.15 W=2 nf=1 body=avss}
N 2720 1100 3460 1100 {}
N 2560 1160 2920 1160 {}
N 3220 1160 3600 1160 {}
N 3060 1060 3060 1100 {}
C {devices/lab_pin.sym} 2680 1130 0 0 {name=l99 lab=s1d}
C {devices/lab_pin.sym} 2880 1130 0 0 {name=l100 lab=s1db}
C {devices/lab_pin.sym} 3180 1130 0 0 {name=l101 lab=s2db}
C {devices/lab_pin.sym} 3420 1130 0 0 {name=l102 lab=s2d}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2700 1350 0 0 {name=MT17 L=0.15 W=2 nf=1 body=avss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2900 1350 2 1 {name=MT18 L=0.35 W=4 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3200 1350 2 1 {name=MT34 L=0.35 W=4 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3440 1350 0 0 {name=MT33 L=0.15 W=2 nf=1 body=avss}
N 2720 1320 3460 1320 {}
N 2560 1380 2920 1380 {}
N 3220 1380 3600 1380 {}
N 3060 1280 3060 1320 {}
C {devices/lab_pin.sym} 2680 1350 0 0 {name=l103 lab=s1d}
C {devices/lab_pin.sym} 2880 1350 0 0 {name=l104 lab=s1db}
C {devices/lab_pin.sym} 3180 1350 0 0 {name=l105 lab=fbbb}
C {devices/lab_pin.sym} 3420 1350 0 0 {name=l106 lab=fbb}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2700 1570 0 0 {name=MT19 L=0.15 W=4 nf=1 body=avss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2900 1570 2 1 {name=MT20 L=0.35 W=8 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3200 1570 2 1 {name=MT36 L=0.35 W=8 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3440 1570 0 0 {name=MT35 L=0.15 W=4 nf=1 body=avss}
N 2720 1540 3460 1540 {}
N 2560 1600 2920 1600 {}
N 3220 1600 3600 1600 {}
N 3060 1500 3060 1540 {}
C {devices/lab_pin.sym} 2680 1570 0 0 {name=l107 lab=s1d}
C {devices/lab_pin.sym} 2880 1570 0 0 {name=l108 lab=s1db}
C {devices/lab_pin.sym} 3180 1570 0 0 {name=l109 lab=fbcb}
C {devices/lab_pin.sym} 3420 1570 0 0 {name=l110 lab=fbc}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2700 1790 0 0 {name=MT21 L=0.15 W=8 nf=1 body=avss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2900 1790 2 1 {name=MT22 L=0.35 W=16 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3200 1790 2 1 {name=MT38 L=0.35 W=16 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3440 1790 0 0 {name=MT37 L=0.15 W=8 nf=1 body=avss}
N 2720 1760 3460 1760 {}
N 2560 1820 2920 1820 {}
N 3220 1820 3600 1820 {}
N 3060 1720 3060 1760 {}
C {devices/lab_pin.sym} 2680 1790 0 0 {name=l111 lab=s1d}
C {devices/lab_pin.sym} 2880 1790 0 0 {name=l112 lab=s1db}
C {devices/lab_pin.sym} 3180 1790 0 0 {name=l113 lab=fbdb}
C {devices/lab_pin.sym} 3420 1790 0 0 {name=l114 lab=fbd}

C {devices/capa.sym} 3680 1520 0 0 {name=C4 m=1 value=30f}
N 3600 1490 3680 1490 {}
C {devices/lab_pin.sym} 3680 1550 0 1 {name=l115 lab=avss}
T {estimated
wire load} 3700 1570 0 0 0.2 0.2 {}

T {summing node reset} 3860 120 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3940 330 0 0 {name=MT1 L=0.15 W=2 nf=1 body=avss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4140 330 2 1 {name=MT2 L=0.35 W=4 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4440 330 0 0 {name=MT3 L=0.15 W=2 nf=1 body=avss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4640 330 2 1 {name=MT4 L=0.35 W=4 nf=1 body=avdd}
N 3960 200 3960 300 {}
N 3960 300 4160 300 {}
N 3960 360 4160 360 {}
N 4460 200 4460 300 {}
N 4460 300 4660 300 {}
N 4460 360 4660 360 {}
N 3960 360 3960 420 {}
N 4460 360 4460 420 {}
N 3960 420 4460 420 {}
N 4300 420 4300 460 {}
C {devices/lab_pin.sym} 3920 330 0 0 {name=l116 lab=s1}
C {devices/lab_pin.sym} 4120 330 0 0 {name=l117 lab=s1b}
C {devices/lab_pin.sym} 4420 330 0 0 {name=l118 lab=s1}
C {devices/lab_pin.sym} 4620 330 0 0 {name=l119 lab=s1b}
C {devices/capa.sym} 3880 270 0 0 {name=C1 m=1 value=20f}
N 3880 240 3960 240 {}
C {devices/lab_pin.sym} 3880 300 0 0 {name=l120 lab=avss}
C {devices/capa.sym} 4380 270 0 0 {name=C2 m=1 value=20f}
N 4380 240 4460 240 {}
C {devices/lab_pin.sym} 4380 300 0 0 {name=l121 lab=avss}
T {resets the summing nodes to vsum,
capacitors are estimated wire loads} 3860 490 0 0 0.25 0.25 {}
T {not used in this cell} 4500 580 0 0 0.25 0.25 {}

T {cross gates} 3980 660 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4040 800 0 0 {name=MT39 L=0.15 W=2 nf=1 body=avss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4240 800 2 1 {name=MT40 L=0.35 W=4 nf=1 body=avdd}
N 4060 730 4060 770 {}
N 4060 770 4260 770 {}
N 4060 830 4260 830 {}
N 4060 830 4060 870 {}
C {devices/lab_pin.sym} 4060 730 0 1 {name=l122 lab=botb_p}
C {devices/lab_pin.sym} 4060 870 0 1 {name=l123 lab=botb_n}
C {devices/lab_pin.sym} 4020 800 0 0 {name=l124 lab=crb}
C {devices/lab_pin.sym} 4220 800 0 0 {name=l125 lab=crbb}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4040 1100 0 0 {name=MT41 L=0.15 W=4 nf=1 body=avss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4240 1100 2 1 {name=MT42 L=0.35 W=8 nf=1 body=avdd}
N 4060 1030 4060 1070 {}
N 4060 1070 4260 1070 {}
N 4060 1130 4260 1130 {}
N 4060 1130 4060 1170 {}
C {devices/lab_pin.sym} 4060 1030 0 1 {name=l126 lab=botc_p}
C {devices/lab_pin.sym} 4060 1170 0 1 {name=l127 lab=botc_n}
C {devices/lab_pin.sym} 4020 1100 0 0 {name=l128 lab=crc}
C {devices/lab_pin.sym} 4220 1100 0 0 {name=l129 lab=crcb}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4040 1400 0 0 {name=MT43 L=0.15 W=8 nf=1 body=avss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4240 1400 2 1 {name=MT44 L=0.35 W=16 nf=1 body=avdd}
N 4060 1330 4060 1370 {}
N 4060 1370 4260 1370 {}
N 4060 1430 4260 1430 {}
N 4060 1430 4060 1470 {}
C {devices/lab_pin.sym} 4060 1330 0 1 {name=l130 lab=botd_p}
C {devices/lab_pin.sym} 4060 1470 0 1 {name=l131 lab=botd_n}
C {devices/lab_pin.sym} 4020 1400 0 0 {name=l132 lab=crd}
C {devices/lab_pin.sym} 4220 1400 0 0 {name=l133 lab=crdb}
T {shorts the unused units across the sides} 3980 1520 0 0 0.25 0.25 {}

T {kick drivers} 0 2980 0 0 0.5 0.5 {layer=4}
T {Half a follows kickab, which byp holds at its amplify level. Half b follows s2.} 0 3040 0 0 0.25 0.25 {}
T {kick plate outputs} 3380 3440 0 0 0.3 0.3 {layer=4}

C {devices/lab_pin.sym} 20 3100 0 0 {name=l134 lab=avdd}
C {devices/lab_pin.sym} 20 3380 0 0 {name=l135 lab=avss}
N 20 3100 3300 3100 {}
N 20 3380 3300 3380 {}
C {sky130_fd_pr/pfet3_01v8.sym} 100 3160 0 0 {name=MP31 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 300 3160 0 0 {name=MP32 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 100 3260 0 0 {name=MN31 L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 100 3320 0 0 {name=MN32 L=0.15 W=1 nf=1 body=avss}
N 120 3100 120 3130 {}
N 320 3100 320 3130 {}
N 120 3190 120 3230 {}
N 320 3190 320 3210 {}
N 120 3210 320 3210 {}
N 120 3350 120 3380 {}
N 80 3160 80 3260 {}
N 20 3210 80 3210 {}
N 40 3320 80 3320 {}
C {devices/lab_pin.sym} 20 3210 0 0 {name=l136 lab=bypb}
C {devices/lab_pin.sym} 40 3320 0 0 {name=l137 lab=s2b}
C {devices/lab_pin.sym} 280 3160 0 0 {name=l138 lab=s2b}
N 320 3210 400 3210 {}
C {devices/lab_pin.sym} 400 3210 0 1 {name=l139 lab=kickab}
T {byp holds half a
at its amplify level} 60 3395 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet3_01v8.sym} 640 3160 0 0 {name=MP33 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 840 3160 0 0 {name=MP34 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 640 3260 0 0 {name=MN33 L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 640 3320 0 0 {name=MN34 L=0.15 W=1 nf=1 body=avss}
N 660 3100 660 3130 {}
N 860 3100 860 3130 {}
N 660 3190 660 3230 {}
N 860 3190 860 3210 {}
N 660 3210 860 3210 {}
N 660 3350 660 3380 {}
N 620 3160 620 3260 {}
N 560 3210 620 3210 {}
N 580 3320 620 3320 {}
C {devices/lab_pin.sym} 560 3210 0 0 {name=l140 lab=gs1b}
C {devices/lab_pin.sym} 580 3320 0 0 {name=l141 lab=gs0b}
C {devices/lab_pin.sym} 820 3160 0 0 {name=l142 lab=gs0b}
N 860 3210 1020 3210 {}
C {devices/lab_wire.sym} 960 3210 0 0 {name=l143 lab=g1b}
C {sky130_fd_pr/pfet3_01v8.sym} 1040 3160 0 0 {name=MI60 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 3260 0 0 {name=MI59 L=0.15 W=0.5 nf=1 body=avss}
N 1060 3100 1060 3130 {}
N 1060 3190 1060 3230 {}
N 1060 3290 1060 3380 {}
N 1020 3160 1020 3260 {}
N 1060 3210 1140 3210 {}
C {devices/lab_pin.sym} 1140 3210 0 1 {name=l144 lab=g1}
T {gain 1 selected, low} 600 3395 0 0 0.25 0.25 {}
T {logic inverter} 1000 3395 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet3_01v8.sym} 1340 3160 0 0 {name=MP43 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1540 3160 0 0 {name=MP44 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1340 3260 0 0 {name=MN43 L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 1340 3320 0 0 {name=MN44 L=0.15 W=1 nf=1 body=avss}
N 1360 3100 1360 3130 {}
N 1560 3100 1560 3130 {}
N 1360 3190 1360 3230 {}
N 1560 3190 1560 3210 {}
N 1360 3210 1560 3210 {}
N 1360 3350 1360 3380 {}
N 1320 3160 1320 3260 {}
N 1260 3210 1320 3210 {}
N 1280 3320 1320 3320 {}
C {devices/lab_pin.sym} 1260 3210 0 0 {name=l145 lab=gs1b}
C {devices/lab_pin.sym} 1280 3320 0 0 {name=l146 lab=gs0}
C {devices/lab_pin.sym} 1520 3160 0 0 {name=l147 lab=gs0}
N 1560 3210 1720 3210 {}
C {devices/lab_wire.sym} 1660 3210 0 0 {name=l148 lab=g2b}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 3160 0 0 {name=MI66 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 3260 0 0 {name=MI65 L=0.15 W=0.5 nf=1 body=avss}
N 1760 3100 1760 3130 {}
N 1760 3190 1760 3230 {}
N 1760 3290 1760 3380 {}
N 1720 3160 1720 3260 {}
N 1760 3210 1840 3210 {}
C {devices/lab_pin.sym} 1840 3210 0 1 {name=l149 lab=g2}
T {gain 2 selected, low} 1300 3395 0 0 0.25 0.25 {}
T {logic inverter} 1700 3395 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet3_01v8.sym} 2040 3160 0 0 {name=MP53 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2240 3160 0 0 {name=MP54 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2040 3260 0 0 {name=MN53 L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 2040 3320 0 0 {name=MN54 L=0.15 W=1 nf=1 body=avss}
N 2060 3100 2060 3130 {}
N 2260 3100 2260 3130 {}
N 2060 3190 2060 3230 {}
N 2260 3190 2260 3210 {}
N 2060 3210 2260 3210 {}
N 2060 3350 2060 3380 {}
N 2020 3160 2020 3260 {}
N 1960 3210 2020 3210 {}
N 1980 3320 2020 3320 {}
C {devices/lab_pin.sym} 1960 3210 0 0 {name=l150 lab=gs1}
C {devices/lab_pin.sym} 1980 3320 0 0 {name=l151 lab=gs0b}
C {devices/lab_pin.sym} 2220 3160 0 0 {name=l152 lab=gs0b}
N 2260 3210 2420 3210 {}
C {devices/lab_wire.sym} 2360 3210 0 0 {name=l153 lab=g4b}
C {sky130_fd_pr/pfet3_01v8.sym} 2440 3160 0 0 {name=MI72 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2440 3260 0 0 {name=MI71 L=0.15 W=0.5 nf=1 body=avss}
N 2460 3100 2460 3130 {}
N 2460 3190 2460 3230 {}
N 2460 3290 2460 3380 {}
N 2420 3160 2420 3260 {}
N 2460 3210 2540 3210 {}
C {devices/lab_pin.sym} 2540 3210 0 1 {name=l154 lab=g4}
T {gain 4 selected, low} 2000 3395 0 0 0.25 0.25 {}
T {logic inverter} 2400 3395 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet3_01v8.sym} 2740 3160 0 0 {name=MP63 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2940 3160 0 0 {name=MP64 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2740 3260 0 0 {name=MN63 L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 2740 3320 0 0 {name=MN64 L=0.15 W=1 nf=1 body=avss}
N 2760 3100 2760 3130 {}
N 2960 3100 2960 3130 {}
N 2760 3190 2760 3230 {}
N 2960 3190 2960 3210 {}
N 2760 3210 2960 3210 {}
N 2760 3350 2760 3380 {}
N 2720 3160 2720 3260 {}
N 2660 3210 2720 3210 {}
N 2680 3320 2720 3320 {}
C {devices/lab_pin.sym} 2660 3210 0 0 {name=l155 lab=gs1}
C {devices/lab_pin.sym} 2680 3320 0 0 {name=l156 lab=gs0}
C {devices/lab_pin.sym} 2920 3160 0 0 {name=l157 lab=gs0}
N 2960 3210 3120 3210 {}
C {devices/lab_wire.sym} 3060 3210 0 0 {name=l158 lab=g8b}
C {sky130_fd_pr/pfet3_01v8.sym} 3140 3160 0 0 {name=MI78 L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3140 3260 0 0 {name=MI77 L=0.15 W=0.5 nf=1 body=avss}
N 3160 3100 3160 3130 {}
N 3160 3190 3160 3230 {}
N 3160 3290 3160 3380 {}
N 3120 3160 3120 3260 {}
N 3160 3210 3240 3210 {}
C {devices/lab_pin.sym} 3240 3210 0 1 {name=l159 lab=g8}
T {gain 8 selected, low} 2700 3395 0 0 0.25 0.25 {}
T {logic inverter} 3100 3395 0 0 0.25 0.25 {}

T {gains 8, 4, 2: tail plates rise and sink plates fall in amplify} 0 3450 0 0 0.3 0.3 {layer=4}
C {devices/lab_pin.sym} 20 3500 0 0 {name=l160 lab=avdd}
C {devices/lab_pin.sym} 20 3780 0 0 {name=l161 lab=avss}
N 20 3500 3000 3500 {}
N 20 3780 3000 3780 {}
C {sky130_fd_pr/pfet3_01v8.sym} 100 3560 0 0 {name=MTRAP1[2:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 300 3560 0 0 {name=MTRAP2[2:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 100 3660 0 0 {name=MTRAN1[2:0] L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 100 3720 0 0 {name=MTRAN2[2:0] L=0.15 W=1 nf=1 body=avss}
N 120 3500 120 3530 {}
N 320 3500 320 3530 {}
N 120 3590 120 3630 {}
N 320 3590 320 3610 {}
N 120 3610 320 3610 {}
N 120 3750 120 3780 {}
N 80 3560 80 3660 {}
N 20 3610 80 3610 {}
N 40 3720 80 3720 {}
C {devices/lab_pin.sym} 20 3610 0 0 {name=l162 lab=g8,g4,g2}
C {devices/lab_pin.sym} 40 3720 0 0 {name=l163 lab=kickab}
C {devices/lab_pin.sym} 280 3560 0 0 {name=l164 lab=kickab}
N 320 3610 480 3610 {}
C {sky130_fd_pr/pfet3_01v8.sym} 500 3560 0 0 {name=MTRAPI[2:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 500 3660 0 0 {name=MTRANI[2:0] L=0.15 W=0.5 nf=1 body=avss}
N 520 3500 520 3530 {}
N 520 3590 520 3630 {}
N 520 3690 520 3780 {}
N 480 3560 480 3660 {}
N 520 3610 600 3610 {}
C {devices/lab_pin.sym} 600 3610 0 1 {name=l165 lab=kt8a,kt4a,kt2a}
T {half a, amplify
level, low} 60 3795 0 0 0.25 0.25 {}
T {tail plate rises
in amplify} 460 3795 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet3_01v8.sym} 1000 3560 0 0 {name=MTRBP1[2:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 3560 0 0 {name=MTRBP2[2:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 3660 0 0 {name=MTRBN1[2:0] L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 3720 0 0 {name=MTRBN2[2:0] L=0.15 W=1 nf=1 body=avss}
N 1020 3500 1020 3530 {}
N 1220 3500 1220 3530 {}
N 1020 3590 1020 3630 {}
N 1220 3590 1220 3610 {}
N 1020 3610 1220 3610 {}
N 1020 3750 1020 3780 {}
N 980 3560 980 3660 {}
N 920 3610 980 3610 {}
N 940 3720 980 3720 {}
C {devices/lab_pin.sym} 920 3610 0 0 {name=l166 lab=g8,g4,g2}
C {devices/lab_pin.sym} 940 3720 0 0 {name=l167 lab=s2}
C {devices/lab_pin.sym} 1180 3560 0 0 {name=l168 lab=s2}
N 1220 3610 1380 3610 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 3560 0 0 {name=MTRBPI[2:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 3660 0 0 {name=MTRBNI[2:0] L=0.15 W=0.5 nf=1 body=avss}
N 1420 3500 1420 3530 {}
N 1420 3590 1420 3630 {}
N 1420 3690 1420 3780 {}
N 1380 3560 1380 3660 {}
N 1420 3610 1500 3610 {}
C {devices/lab_pin.sym} 1500 3610 0 1 {name=l169 lab=kt8b,kt4b,kt2b}
T {half b, amplify
level, low} 960 3795 0 0 0.25 0.25 {}
T {tail plate rises
in amplify} 1360 3795 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet3_01v8.sym} 1900 3560 0 0 {name=MSFAP1[2:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 3560 0 0 {name=MSFAP2[2:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 3660 0 0 {name=MSFAN1[2:0] L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 3720 0 0 {name=MSFAN2[2:0] L=0.15 W=1 nf=1 body=avss}
N 1920 3500 1920 3530 {}
N 2120 3500 2120 3530 {}
N 1920 3590 1920 3630 {}
N 2120 3590 2120 3610 {}
N 1920 3610 2120 3610 {}
N 1920 3750 1920 3780 {}
N 1880 3560 1880 3660 {}
N 1820 3610 1880 3610 {}
N 1840 3720 1880 3720 {}
C {devices/lab_pin.sym} 1820 3610 0 0 {name=l170 lab=g8,g4,g2}
C {devices/lab_pin.sym} 1840 3720 0 0 {name=l171 lab=kickab}
C {devices/lab_pin.sym} 2080 3560 0 0 {name=l172 lab=kickab}
N 2120 3610 2200 3610 {}
C {devices/lab_pin.sym} 2200 3610 0 1 {name=l173 lab=ks8a,ks4a,ks2a}
T {half a, sink plate
falls in amplify} 1860 3795 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet3_01v8.sym} 2600 3560 0 0 {name=MSFBP1[2:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 3560 0 0 {name=MSFBP2[2:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 3660 0 0 {name=MSFBN1[2:0] L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 3720 0 0 {name=MSFBN2[2:0] L=0.15 W=1 nf=1 body=avss}
N 2620 3500 2620 3530 {}
N 2820 3500 2820 3530 {}
N 2620 3590 2620 3630 {}
N 2820 3590 2820 3610 {}
N 2620 3610 2820 3610 {}
N 2620 3750 2620 3780 {}
N 2580 3560 2580 3660 {}
N 2520 3610 2580 3610 {}
N 2540 3720 2580 3720 {}
C {devices/lab_pin.sym} 2520 3610 0 0 {name=l174 lab=g8,g4,g2}
C {devices/lab_pin.sym} 2540 3720 0 0 {name=l175 lab=s2}
C {devices/lab_pin.sym} 2780 3560 0 0 {name=l176 lab=s2}
N 2820 3610 2900 3610 {}
C {devices/lab_pin.sym} 2900 3610 0 1 {name=l177 lab=ks8b,ks4b,ks2b}
T {half b, sink plate
falls in amplify} 2560 3795 0 0 0.25 0.25 {}

T {gain 1: tail plates fall and sink plates rise in amplify} 0 3850 0 0 0.3 0.3 {layer=4}
C {devices/lab_pin.sym} 20 3900 0 0 {name=l178 lab=avdd}
C {devices/lab_pin.sym} 20 4180 0 0 {name=l179 lab=avss}
N 20 3900 1500 3900 {}
N 20 4180 1500 4180 {}
C {sky130_fd_pr/pfet3_01v8.sym} 100 3960 0 0 {name=MTF1P1[1:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 300 3960 0 0 {name=MTF1P2[1:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 100 4060 0 0 {name=MTF1N1[1:0] L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 100 4120 0 0 {name=MTF1N2[1:0] L=0.15 W=1 nf=1 body=avss}
N 120 3900 120 3930 {}
N 320 3900 320 3930 {}
N 120 3990 120 4030 {}
N 320 3990 320 4010 {}
N 120 4010 320 4010 {}
N 120 4150 120 4180 {}
N 80 3960 80 4060 {}
N 20 4010 80 4010 {}
N 40 4120 80 4120 {}
C {devices/lab_pin.sym} 20 4010 0 0 {name=l180 lab=g1}
C {devices/lab_pin.sym} 40 4120 0 0 {name=l181 lab=kickab,s2}
C {devices/lab_pin.sym} 280 3960 0 0 {name=l182 lab=kickab,s2}
N 320 4010 400 4010 {}
C {devices/lab_pin.sym} 400 4010 0 1 {name=l183 lab=kt1a,kt1b}
T {halves a and b, tail
plate falls in amplify} 60 4195 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet3_01v8.sym} 800 3960 0 0 {name=MSR1P1[1:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 3960 0 0 {name=MSR1P2[1:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 800 4060 0 0 {name=MSR1N1[1:0] L=0.15 W=1 nf=1 body=avss}
C {sky130_fd_pr/nfet3_01v8.sym} 800 4120 0 0 {name=MSR1N2[1:0] L=0.15 W=1 nf=1 body=avss}
N 820 3900 820 3930 {}
N 1020 3900 1020 3930 {}
N 820 3990 820 4030 {}
N 1020 3990 1020 4010 {}
N 820 4010 1020 4010 {}
N 820 4150 820 4180 {}
N 780 3960 780 4060 {}
N 720 4010 780 4010 {}
N 740 4120 780 4120 {}
C {devices/lab_pin.sym} 720 4010 0 0 {name=l184 lab=g1}
C {devices/lab_pin.sym} 740 4120 0 0 {name=l185 lab=kickab,s2}
C {devices/lab_pin.sym} 980 3960 0 0 {name=l186 lab=kickab,s2}
N 1020 4010 1180 4010 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 3960 0 0 {name=MSR1PI[1:0] L=0.25 W=1 nf=1 body=avdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 4060 0 0 {name=MSR1NI[1:0] L=0.15 W=0.5 nf=1 body=avss}
N 1220 3900 1220 3930 {}
N 1220 3990 1220 4030 {}
N 1220 4090 1220 4180 {}
N 1180 3960 1180 4060 {}
N 1220 4010 1300 4010 {}
C {devices/lab_pin.sym} 1300 4010 0 1 {name=l187 lab=ks1a,ks1b}
T {halves a and b,
amplify level, low} 760 4195 0 0 0.25 0.25 {}
T {sink plate rises
in amplify} 1160 4195 0 0 0.25 0.25 {}
