v {xschem version=3.4.7 file_version=1.2
* Typed out by tools/cir2sch.py from cells/ota_core.cir. Edit the deck, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {ota_core.cir  folded-cascode OTA with kicked tail and sinks} 0 -150 0 0 0.6 0.6 {}
T {Typed out by tools/cir2sch.py from cells/ota_core.cir. Edit the deck, not this file.} 0 -100 0 0 0.3 0.3 {layer=8}
T {ports} 0 -40 0 0 0.4 0.4 {layer=4}
C {devices/iopin.sym} 0 20 0 0 {name=port1 lab=avdd}
C {devices/iopin.sym} 0 60 0 0 {name=port2 lab=avss}
C {devices/iopin.sym} 0 100 0 0 {name=port3 lab=inp}
C {devices/iopin.sym} 0 140 0 0 {name=port4 lab=inn}
C {devices/iopin.sym} 0 180 0 0 {name=port5 lab=outp}
C {devices/iopin.sym} 0 220 0 0 {name=port6 lab=outn}
C {devices/iopin.sym} 0 260 0 0 {name=port7 lab=bp1}
C {devices/iopin.sym} 0 300 0 0 {name=port8 lab=vctl}
C {devices/iopin.sym} 0 340 0 0 {name=port9 lab=bp2}
C {devices/iopin.sym} 0 380 0 0 {name=port10 lab=bn1}
C {devices/iopin.sym} 0 420 0 0 {name=port11 lab=tailg}
C {devices/iopin.sym} 0 460 0 0 {name=port12 lab=sinkg}
C {devices/iopin.sym} 0 500 0 0 {name=port13 lab=kt1a}
C {devices/iopin.sym} 0 540 0 0 {name=port14 lab=kt1b}
C {devices/iopin.sym} 0 580 0 0 {name=port15 lab=kt2a}
C {devices/iopin.sym} 0 620 0 0 {name=port16 lab=kt2b}
C {devices/iopin.sym} 0 660 0 0 {name=port17 lab=kt4a}
C {devices/iopin.sym} 0 700 0 0 {name=port18 lab=kt4b}
C {devices/iopin.sym} 0 740 0 0 {name=port19 lab=kt8a}
C {devices/iopin.sym} 0 780 0 0 {name=port20 lab=kt8b}
C {devices/iopin.sym} 0 820 0 0 {name=port21 lab=ks1a}
C {devices/iopin.sym} 0 860 0 0 {name=port22 lab=ks1b}
C {devices/iopin.sym} 0 900 0 0 {name=port23 lab=ks2a}
C {devices/iopin.sym} 0 940 0 0 {name=port24 lab=ks2b}
C {devices/iopin.sym} 0 980 0 0 {name=port25 lab=ks4a}
C {devices/iopin.sym} 0 1020 0 0 {name=port26 lab=ks4b}
C {devices/iopin.sym} 0 1060 0 0 {name=port27 lab=ks8a}
C {devices/iopin.sym} 0 1100 0 0 {name=port28 lab=ks8b}
C {devices/iopin.sym} 0 1140 0 0 {name=port29 lab=cx}
T {input pair} 240 0 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 320 120 0 0 {name=XMIN1 L=0.5 W=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 340 90 340 70 {lab=fold1}
C {devices/lab_pin.sym} 340 70 0 1 {name=lab1 lab=fold1}
N 300 120 280 120 {lab=inp}
C {devices/lab_pin.sym} 280 120 0 0 {name=lab2 lab=inp}
N 340 150 340 170 {lab=tail}
C {devices/lab_pin.sym} 340 170 0 1 {name=lab3 lab=tail}
N 340 120 440 120 {lab=avss}
C {devices/lab_pin.sym} 440 120 0 1 {name=lab4 lab=avss}
T {W.L 80 um2 for flicker, weak
inversion for gm/Id 21} 240 180 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 640 120 0 0 {name=XMIN2 L=0.5 W=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 660 90 660 70 {lab=fold2}
C {devices/lab_pin.sym} 660 70 0 1 {name=lab5 lab=fold2}
N 620 120 600 120 {lab=inn}
C {devices/lab_pin.sym} 600 120 0 0 {name=lab6 lab=inn}
N 660 150 660 170 {lab=tail}
C {devices/lab_pin.sym} 660 170 0 1 {name=lab7 lab=tail}
N 660 120 760 120 {lab=avss}
C {devices/lab_pin.sym} 760 120 0 1 {name=lab8 lab=avss}
T {matched to XMIN1} 560 180 0 0 0.25 0.25 {layer=13}
T {tail} 240 270 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 340 400 0 0 {name=XMT L=3 W=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 360 370 360 350 {lab=tail}
C {devices/lab_pin.sym} 360 350 0 1 {name=lab9 lab=tail}
N 320 400 300 400 {lab=tailg}
C {devices/lab_pin.sym} 300 400 0 0 {name=lab10 lab=tailg}
N 360 430 360 450 {lab=avss}
C {devices/lab_pin.sym} 360 450 0 1 {name=lab11 lab=avss}
N 360 400 460 400 {lab=avss}
C {devices/lab_pin.sym} 460 400 0 1 {name=lab12 lab=avss}
T {16 units of the line reference, 160
uA so each input device has near 2
mS in amplify at slow_hot} 240 460 0 0 0.25 0.25 {layer=13}
T {folding sources} 240 570 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 320 680 0 0 {name=XMS1A L=3 W=1040 nf=52 ad=150.8 as=156.6 pd=1055 ps=1096 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 340 710 340 730 {lab=fold1}
C {devices/lab_pin.sym} 340 730 0 1 {name=lab13 lab=fold1}
N 300 680 280 680 {lab=bp1}
C {devices/lab_pin.sym} 280 680 0 0 {name=lab14 lab=bp1}
N 340 650 340 630 {lab=avdd}
C {devices/lab_pin.sym} 340 630 0 1 {name=lab15 lab=avdd}
N 340 680 440 680 {lab=avdd}
C {devices/lab_pin.sym} 440 680 0 1 {name=lab16 lab=avdd}
T {fixed share, 26 units: with XMS1B
300 uA, 1.2 times the largest
amplify tail (fast, gains 2 and 8)} 240 740 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 640 680 0 0 {name=XMS1B L=3 W=160 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 660 710 660 730 {lab=fold1}
C {devices/lab_pin.sym} 660 730 0 1 {name=lab17 lab=fold1}
N 620 680 600 680 {lab=vctl}
C {devices/lab_pin.sym} 600 680 0 0 {name=lab18 lab=vctl}
N 660 650 660 630 {lab=avdd}
C {devices/lab_pin.sym} 660 630 0 1 {name=lab19 lab=avdd}
N 660 680 760 680 {lab=avdd}
C {devices/lab_pin.sym} 760 680 0 1 {name=lab20 lab=avdd}
T {CMFB share, 4 units matched to bp1
so hold leaves no imbalance} 550 740 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 960 680 0 0 {name=XMS2A L=3 W=1040 nf=52 ad=150.8 as=156.6 pd=1055 ps=1096 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 980 710 980 730 {lab=fold2}
C {devices/lab_pin.sym} 980 730 0 1 {name=lab21 lab=fold2}
N 940 680 920 680 {lab=bp1}
C {devices/lab_pin.sym} 920 680 0 0 {name=lab22 lab=bp1}
N 980 650 980 630 {lab=avdd}
C {devices/lab_pin.sym} 980 630 0 1 {name=lab23 lab=avdd}
N 980 680 1080 680 {lab=avdd}
C {devices/lab_pin.sym} 1080 680 0 1 {name=lab24 lab=avdd}
T {matched to XMS1A} 880 740 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 1280 680 0 0 {name=XMS2B L=3 W=160 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 1300 710 1300 730 {lab=fold2}
C {devices/lab_pin.sym} 1300 730 0 1 {name=lab25 lab=fold2}
N 1260 680 1240 680 {lab=vctl}
C {devices/lab_pin.sym} 1240 680 0 0 {name=lab26 lab=vctl}
N 1300 650 1300 630 {lab=avdd}
C {devices/lab_pin.sym} 1300 630 0 1 {name=lab27 lab=avdd}
N 1300 680 1400 680 {lab=avdd}
C {devices/lab_pin.sym} 1400 680 0 1 {name=lab28 lab=avdd}
T {matched to XMS1B} 1190 740 0 0 0.25 0.25 {layer=13}
T {PMOS cascodes} 240 850 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 320 960 0 0 {name=XMPC1 L=0.5 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 340 990 340 1010 {lab=outn}
C {devices/lab_pin.sym} 340 1010 0 1 {name=lab29 lab=outn}
N 300 960 280 960 {lab=bp2}
C {devices/lab_pin.sym} 280 960 0 0 {name=lab30 lab=bp2}
N 340 930 340 910 {lab=fold1}
C {devices/lab_pin.sym} 340 910 0 1 {name=lab31 lab=fold1}
N 340 960 440 960 {lab=avdd}
C {devices/lab_pin.sym} 440 960 0 1 {name=lab32 lab=avdd}
T {short L for the folding pole; 1
um/uA keeps Vds,sat near 0.15 V at
200 uA, slow_hot} 240 1020 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 640 960 0 0 {name=XMPC2 L=0.5 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 660 990 660 1010 {lab=outp}
C {devices/lab_pin.sym} 660 1010 0 1 {name=lab33 lab=outp}
N 620 960 600 960 {lab=bp2}
C {devices/lab_pin.sym} 600 960 0 0 {name=lab34 lab=bp2}
N 660 930 660 910 {lab=fold2}
C {devices/lab_pin.sym} 660 910 0 1 {name=lab35 lab=fold2}
N 660 960 760 960 {lab=avdd}
C {devices/lab_pin.sym} 760 960 0 1 {name=lab36 lab=avdd}
T {matched to XMPC1} 560 1020 0 0 0.25 0.25 {layer=13}
T {NMOS cascodes} 240 1130 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 320 1240 0 0 {name=XMNC1 L=1 W=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 340 1210 340 1190 {lab=outn}
C {devices/lab_pin.sym} 340 1190 0 1 {name=lab37 lab=outn}
N 300 1240 280 1240 {lab=bn1}
C {devices/lab_pin.sym} 280 1240 0 0 {name=lab38 lab=bn1}
N 340 1270 340 1290 {lab=sink1}
C {devices/lab_pin.sym} 340 1290 0 1 {name=lab39 lab=sink1}
N 340 1240 440 1240 {lab=avss}
C {devices/lab_pin.sym} 440 1240 0 1 {name=lab40 lab=avss}
T {Vds,sat near 0.13 V at 220 uA,
slow_hot, so the 0.41 V low output
keeps 60 mV margin} 240 1300 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 640 1240 0 0 {name=XMNC2 L=1 W=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 660 1210 660 1190 {lab=outp}
C {devices/lab_pin.sym} 660 1190 0 1 {name=lab41 lab=outp}
N 620 1240 600 1240 {lab=bn1}
C {devices/lab_pin.sym} 600 1240 0 0 {name=lab42 lab=bn1}
N 660 1270 660 1290 {lab=sink2}
C {devices/lab_pin.sym} 660 1290 0 1 {name=lab43 lab=sink2}
N 660 1240 760 1240 {lab=avss}
C {devices/lab_pin.sym} 760 1240 0 1 {name=lab44 lab=avss}
T {matched to XMNC1} 560 1300 0 0 0.25 0.25 {layer=13}
T {sinks} 240 1410 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 340 1520 0 0 {name=XMK1 L=3 W=220 nf=22 ad=31.9 as=34.8 pd=226.4 ps=247 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 360 1490 360 1470 {lab=sink1}
C {devices/lab_pin.sym} 360 1470 0 1 {name=lab45 lab=sink1}
N 320 1520 300 1520 {lab=sinkg}
C {devices/lab_pin.sym} 300 1520 0 0 {name=lab46 lab=sinkg}
N 360 1550 360 1570 {lab=avss}
C {devices/lab_pin.sym} 360 1570 0 1 {name=lab47 lab=avss}
N 360 1520 460 1520 {lab=avss}
C {devices/lab_pin.sym} 460 1520 0 1 {name=lab48 lab=avss}
T {22 units of 10 um at L 3 um: high
Vds,sat lowers the sinks gm and
their noise} 240 1580 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 680 1520 0 0 {name=XMK2 L=3 W=220 nf=22 ad=31.9 as=34.8 pd=226.4 ps=247 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 700 1490 700 1470 {lab=sink2}
C {devices/lab_pin.sym} 700 1470 0 1 {name=lab49 lab=sink2}
N 660 1520 640 1520 {lab=sinkg}
C {devices/lab_pin.sym} 640 1520 0 0 {name=lab50 lab=sinkg}
N 700 1550 700 1570 {lab=avss}
C {devices/lab_pin.sym} 700 1570 0 1 {name=lab51 lab=avss}
N 700 1520 800 1520 {lab=avss}
C {devices/lab_pin.sym} 800 1520 0 1 {name=lab52 lab=avss}
T {matched to XMK1} 580 1580 0 0 0.25 0.25 {layer=13}
T {output compensation} 240 1690 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 1800 0 0 {name=XCC1 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF"}
N 280 1770 280 1750 {lab=avss}
C {devices/lab_pin.sym} 280 1750 0 1 {name=lab53 lab=avss}
N 280 1830 280 1850 {lab=outp}
C {devices/lab_pin.sym} 280 1850 0 1 {name=lab54 lab=outp}
T {1.5 pF at every gain sets the gain-1
crossover} 240 1860 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1800 0 0 {name=XCC2 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF"}
N 600 1770 600 1750 {lab=avss}
C {devices/lab_pin.sym} 600 1750 0 1 {name=lab55 lab=avss}
N 600 1830 600 1850 {lab=outn}
C {devices/lab_pin.sym} 600 1850 0 1 {name=lab56 lab=outn}
T {matched to XCC1} 560 1860 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1800 0 0 {name=XCX1 W=31 L=31 MF=1 model=cap_mim_m3_1 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF"}
N 800 1770 800 1750 {lab=cxp}
C {devices/lab_pin.sym} 800 1750 0 1 {name=lab57 lab=cxp}
N 800 1830 800 1850 {lab=outp}
C {devices/lab_pin.sym} 800 1850 0 1 {name=lab58 lab=outp}
T {2 pF more at gains 1 and 2 narrows
the noise bandwidth} 760 1860 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1800 0 0 {name=XCX2 W=31 L=31 MF=1 model=cap_mim_m3_1 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF"}
N 1120 1770 1120 1750 {lab=cxn}
C {devices/lab_pin.sym} 1120 1750 0 1 {name=lab59 lab=cxn}
N 1120 1830 1120 1850 {lab=outn}
C {devices/lab_pin.sym} 1120 1850 0 1 {name=lab60 lab=outn}
T {matched to XCX1} 1080 1860 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1800 0 0 {name=XMCX1 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 1380 1770 1380 1750 {lab=cxp}
C {devices/lab_pin.sym} 1380 1750 0 1 {name=lab61 lab=cxp}
N 1340 1800 1320 1800 {lab=cx}
C {devices/lab_pin.sym} 1320 1800 0 0 {name=lab62 lab=cx}
N 1380 1830 1380 1850 {lab=avss}
C {devices/lab_pin.sym} 1380 1850 0 1 {name=lab63 lab=avss}
N 1380 1800 1480 1800 {lab=avss}
C {devices/lab_pin.sym} 1480 1800 0 1 {name=lab64 lab=avss}
T {grounds the extra capacitor at gains
1 and 2, 0.1 ns with it} 1290 1860 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1800 0 0 {name=XMCX2 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 1700 1770 1700 1750 {lab=cxn}
C {devices/lab_pin.sym} 1700 1750 0 1 {name=lab65 lab=cxn}
N 1660 1800 1640 1800 {lab=cx}
C {devices/lab_pin.sym} 1640 1800 0 0 {name=lab66 lab=cx}
N 1700 1830 1700 1850 {lab=avss}
C {devices/lab_pin.sym} 1700 1850 0 1 {name=lab67 lab=avss}
N 1700 1800 1800 1800 {lab=avss}
C {devices/lab_pin.sym} 1800 1800 0 1 {name=lab68 lab=avss}
T {matched to XMCX1} 1610 1860 0 0 0.25 0.25 {layer=13}
T {tail kick, two halves per gain} 240 1950 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/cap_var_lvt.sym} 360 2080 0 0 {name=XKT1A W=6 L=1 VM=1 model=cap_var_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 360 2050 360 2030 {lab=tailg}
C {devices/lab_pin.sym} 360 2030 0 1 {name=lab69 lab=tailg}
N 360 2110 360 2130 {lab=ks1a}
C {devices/lab_pin.sym} 360 2130 0 1 {name=lab70 lab=ks1a}
N 320 2100 300 2100 {lab=avss}
C {devices/lab_pin.sym} 300 2100 0 0 {name=lab71 lab=avss}
T {gain 1 raises the tail too: plate on
the gain-1 driver that rises in
amplify} 250 2140 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_var_lvt.sym} 680 2080 0 0 {name=XKT1B W=6 L=1 VM=1 model=cap_var_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 680 2050 680 2030 {lab=tailg}
C {devices/lab_pin.sym} 680 2030 0 1 {name=lab72 lab=tailg}
N 680 2110 680 2130 {lab=ks1b}
C {devices/lab_pin.sym} 680 2130 0 1 {name=lab73 lab=ks1b}
N 640 2100 620 2100 {lab=avss}
C {devices/lab_pin.sym} 620 2100 0 0 {name=lab74 lab=avss}
T {other half of XKT1A} 570 2140 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_var_lvt.sym} 960 2080 0 0 {name=XKT2A W=16 L=1 VM=1 model=cap_var_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 960 2050 960 2030 {lab=tailg}
C {devices/lab_pin.sym} 960 2030 0 1 {name=lab75 lab=tailg}
N 960 2110 960 2130 {lab=kt2a}
C {devices/lab_pin.sym} 960 2130 0 1 {name=lab76 lab=kt2a}
N 920 2100 900 2100 {lab=avss}
C {devices/lab_pin.sym} 900 2100 0 0 {name=lab77 lab=avss}
T {gain 2 raises the tail, kept small
so the amplify tail stays under the
sources / 1.2} 850 2140 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_var_lvt.sym} 1280 2080 0 0 {name=XKT2B W=16 L=1 VM=1 model=cap_var_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 1280 2050 1280 2030 {lab=tailg}
C {devices/lab_pin.sym} 1280 2030 0 1 {name=lab78 lab=tailg}
N 1280 2110 1280 2130 {lab=kt2b}
C {devices/lab_pin.sym} 1280 2130 0 1 {name=lab79 lab=kt2b}
N 1240 2100 1220 2100 {lab=avss}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=lab80 lab=avss}
T {other half of XKT2A} 1170 2140 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_var_lvt.sym} 1560 2080 0 0 {name=XKT4A W=12 L=1 VM=1 model=cap_var_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 1560 2050 1560 2030 {lab=tailg}
C {devices/lab_pin.sym} 1560 2030 0 1 {name=lab81 lab=tailg}
N 1560 2110 1560 2130 {lab=kt4a}
C {devices/lab_pin.sym} 1560 2130 0 1 {name=lab82 lab=kt4a}
N 1520 2100 1500 2100 {lab=avss}
C {devices/lab_pin.sym} 1500 2100 0 0 {name=lab83 lab=avss}
T {gain 4} 1450 2140 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_var_lvt.sym} 1840 2080 0 0 {name=XKT4B W=12 L=1 VM=1 model=cap_var_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 1840 2050 1840 2030 {lab=tailg}
C {devices/lab_pin.sym} 1840 2030 0 1 {name=lab84 lab=tailg}
N 1840 2110 1840 2130 {lab=kt4b}
C {devices/lab_pin.sym} 1840 2130 0 1 {name=lab85 lab=kt4b}
N 1800 2100 1780 2100 {lab=avss}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=lab86 lab=avss}
T {other half of XKT4A} 1730 2140 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_var_lvt.sym} 360 2300 0 0 {name=XKT8A W=18 L=1 VM=1 model=cap_var_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 360 2270 360 2250 {lab=tailg}
C {devices/lab_pin.sym} 360 2250 0 1 {name=lab87 lab=tailg}
N 360 2330 360 2350 {lab=kt8a}
C {devices/lab_pin.sym} 360 2350 0 1 {name=lab88 lab=kt8a}
N 320 2320 300 2320 {lab=avss}
C {devices/lab_pin.sym} 300 2320 0 0 {name=lab89 lab=avss}
T {gain 8} 250 2360 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_var_lvt.sym} 640 2300 0 0 {name=XKT8B W=18 L=1 VM=1 model=cap_var_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 640 2270 640 2250 {lab=tailg}
C {devices/lab_pin.sym} 640 2250 0 1 {name=lab90 lab=tailg}
N 640 2330 640 2350 {lab=kt8b}
C {devices/lab_pin.sym} 640 2350 0 1 {name=lab91 lab=kt8b}
N 600 2320 580 2320 {lab=avss}
C {devices/lab_pin.sym} 580 2320 0 0 {name=lab92 lab=avss}
T {other half of XKT8A} 530 2360 0 0 0.25 0.25 {layer=13}
T {sink kick, opposite sense} 240 2430 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/cap_var_lvt.sym} 360 2560 0 0 {name=XKS1A W=6 L=1 VM=1 model=cap_var_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 360 2530 360 2510 {lab=sinkg}
C {devices/lab_pin.sym} 360 2510 0 1 {name=lab93 lab=sinkg}
N 360 2590 360 2610 {lab=kt1a}
C {devices/lab_pin.sym} 360 2610 0 1 {name=lab94 lab=kt1a}
N 320 2580 300 2580 {lab=avss}
C {devices/lab_pin.sym} 300 2580 0 0 {name=lab95 lab=avss}
T {lowers the sinks at gain 1: plate on
the gain-1 driver that falls in
amplify} 250 2620 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_var_lvt.sym} 680 2560 0 0 {name=XKS1B W=6 L=1 VM=1 model=cap_var_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 680 2530 680 2510 {lab=sinkg}
C {devices/lab_pin.sym} 680 2510 0 1 {name=lab96 lab=sinkg}
N 680 2590 680 2610 {lab=kt1b}
C {devices/lab_pin.sym} 680 2610 0 1 {name=lab97 lab=kt1b}
N 640 2580 620 2580 {lab=avss}
C {devices/lab_pin.sym} 620 2580 0 0 {name=lab98 lab=avss}
T {other half of XKS1A} 570 2620 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_var_lvt.sym} 960 2560 0 0 {name=XKS2A W=12 L=1 VM=1 model=cap_var_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 960 2530 960 2510 {lab=sinkg}
C {devices/lab_pin.sym} 960 2510 0 1 {name=lab99 lab=sinkg}
N 960 2590 960 2610 {lab=ks2a}
C {devices/lab_pin.sym} 960 2610 0 1 {name=lab100 lab=ks2a}
N 920 2580 900 2580 {lab=avss}
C {devices/lab_pin.sym} 900 2580 0 0 {name=lab101 lab=avss}
T {gain 2} 850 2620 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_var_lvt.sym} 1240 2560 0 0 {name=XKS2B W=12 L=1 VM=1 model=cap_var_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 1240 2530 1240 2510 {lab=sinkg}
C {devices/lab_pin.sym} 1240 2510 0 1 {name=lab102 lab=sinkg}
N 1240 2590 1240 2610 {lab=ks2b}
C {devices/lab_pin.sym} 1240 2610 0 1 {name=lab103 lab=ks2b}
N 1200 2580 1180 2580 {lab=avss}
C {devices/lab_pin.sym} 1180 2580 0 0 {name=lab104 lab=avss}
T {other half of XKS2A} 1130 2620 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_var_lvt.sym} 1520 2560 0 0 {name=XKS4A W=12 L=1 VM=1 model=cap_var_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 1520 2530 1520 2510 {lab=sinkg}
C {devices/lab_pin.sym} 1520 2510 0 1 {name=lab105 lab=sinkg}
N 1520 2590 1520 2610 {lab=ks4a}
C {devices/lab_pin.sym} 1520 2610 0 1 {name=lab106 lab=ks4a}
N 1480 2580 1460 2580 {lab=avss}
C {devices/lab_pin.sym} 1460 2580 0 0 {name=lab107 lab=avss}
T {gain 4} 1410 2620 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_var_lvt.sym} 1800 2560 0 0 {name=XKS4B W=12 L=1 VM=1 model=cap_var_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 1800 2530 1800 2510 {lab=sinkg}
C {devices/lab_pin.sym} 1800 2510 0 1 {name=lab108 lab=sinkg}
N 1800 2590 1800 2610 {lab=ks4b}
C {devices/lab_pin.sym} 1800 2610 0 1 {name=lab109 lab=ks4b}
N 1760 2580 1740 2580 {lab=avss}
C {devices/lab_pin.sym} 1740 2580 0 0 {name=lab110 lab=avss}
T {other half of XKS4A} 1690 2620 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_var_lvt.sym} 360 2780 0 0 {name=XKS8A W=18 L=1 VM=1 model=cap_var_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 360 2750 360 2730 {lab=sinkg}
C {devices/lab_pin.sym} 360 2730 0 1 {name=lab111 lab=sinkg}
N 360 2810 360 2830 {lab=ks8a}
C {devices/lab_pin.sym} 360 2830 0 1 {name=lab112 lab=ks8a}
N 320 2800 300 2800 {lab=avss}
C {devices/lab_pin.sym} 300 2800 0 0 {name=lab113 lab=avss}
T {gain 8} 250 2840 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_var_lvt.sym} 640 2780 0 0 {name=XKS8B W=18 L=1 VM=1 model=cap_var_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
N 640 2750 640 2730 {lab=sinkg}
C {devices/lab_pin.sym} 640 2730 0 1 {name=lab114 lab=sinkg}
N 640 2810 640 2830 {lab=ks8b}
C {devices/lab_pin.sym} 640 2830 0 1 {name=lab115 lab=ks8b}
N 600 2800 580 2800 {lab=avss}
C {devices/lab_pin.sym} 580 2800 0 0 {name=lab116 lab=avss}
T {other half of XKS8A} 530 2840 0 0 0.25 0.25 {layer=13}
T {wire loads} 240 2910 0 0 0.4 0.4 {layer=4}
C {devices/capa.sym} 280 3040 0 0 {name=C1 value=30f format="@name @pinlist @value"}
N 280 3010 280 2990 {lab=fold1}
C {devices/lab_pin.sym} 280 2990 0 1 {name=lab117 lab=fold1}
N 280 3070 280 3090 {lab=avss}
C {devices/lab_pin.sym} 280 3090 0 1 {name=lab118 lab=avss}
T {folding node routing} 240 3100 0 0 0.25 0.25 {layer=13}
C {devices/capa.sym} 480 3040 0 0 {name=C2 value=30f format="@name @pinlist @value"}
N 480 3010 480 2990 {lab=fold2}
C {devices/lab_pin.sym} 480 2990 0 1 {name=lab119 lab=fold2}
N 480 3070 480 3090 {lab=avss}
C {devices/lab_pin.sym} 480 3090 0 1 {name=lab120 lab=avss}
T {folding node routing} 440 3100 0 0 0.25 0.25 {layer=13}
C {devices/capa.sym} 680 3040 0 0 {name=C3 value=20f format="@name @pinlist @value"}
N 680 3010 680 2990 {lab=tail}
C {devices/lab_pin.sym} 680 2990 0 1 {name=lab121 lab=tail}
N 680 3070 680 3090 {lab=avss}
C {devices/lab_pin.sym} 680 3090 0 1 {name=lab122 lab=avss}
T {tail routing} 640 3100 0 0 0.25 0.25 {layer=13}
C {devices/capa.sym} 880 3040 0 0 {name=C4 value=40f format="@name @pinlist @value"}
N 880 3010 880 2990 {lab=outp}
C {devices/lab_pin.sym} 880 2990 0 1 {name=lab123 lab=outp}
N 880 3070 880 3090 {lab=avss}
C {devices/lab_pin.sym} 880 3090 0 1 {name=lab124 lab=avss}
T {output routing to the pins} 840 3100 0 0 0.25 0.25 {layer=13}
C {devices/capa.sym} 1140 3040 0 0 {name=C5 value=40f format="@name @pinlist @value"}
N 1140 3010 1140 2990 {lab=outn}
C {devices/lab_pin.sym} 1140 2990 0 1 {name=lab125 lab=outn}
N 1140 3070 1140 3090 {lab=avss}
C {devices/lab_pin.sym} 1140 3090 0 1 {name=lab126 lab=avss}
T {output routing to the pins} 1100 3100 0 0 0.25 0.25 {layer=13}
C {devices/capa.sym} 1400 3040 0 0 {name=C6 value=20f format="@name @pinlist @value"}
N 1400 3010 1400 2990 {lab=cxp}
C {devices/lab_pin.sym} 1400 2990 0 1 {name=lab127 lab=cxp}
N 1400 3070 1400 3090 {lab=avss}
C {devices/lab_pin.sym} 1400 3090 0 1 {name=lab128 lab=avss}
T {bottom plate of XCX1 to substrate} 1360 3100 0 0 0.25 0.25 {layer=13}
C {devices/capa.sym} 1700 3040 0 0 {name=C7 value=20f format="@name @pinlist @value"}
N 1700 3010 1700 2990 {lab=cxn}
C {devices/lab_pin.sym} 1700 2990 0 1 {name=lab129 lab=cxn}
N 1700 3070 1700 3090 {lab=avss}
C {devices/lab_pin.sym} 1700 3090 0 1 {name=lab130 lab=avss}
T {bottom plate of XCX2 to substrate} 1660 3100 0 0 0.25 0.25 {layer=13}
