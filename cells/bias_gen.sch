v {xschem version=3.4.7 file_version=1.2
* Typed out by tools/cir2sch.py from cells/bias_gen.cir. Edit the deck, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {bias_gen.cir  wide-swing cascode bias, references, kicked lines} 0 -150 0 0 0.6 0.6 {}
T {Typed out by tools/cir2sch.py from cells/bias_gen.cir. Edit the deck, not this file.} 0 -100 0 0 0.3 0.3 {layer=8}
T {ports} 0 -40 0 0 0.4 0.4 {layer=4}
C {devices/iopin.sym} 0 20 0 0 {name=port1 lab=avdd}
C {devices/iopin.sym} 0 60 0 0 {name=port2 lab=avss}
C {devices/iopin.sym} 0 100 0 0 {name=port3 lab=iref}
C {devices/iopin.sym} 0 140 0 0 {name=port4 lab=en}
C {devices/iopin.sym} 0 180 0 0 {name=port5 lab=byp}
C {devices/iopin.sym} 0 220 0 0 {name=port6 lab=bp1}
C {devices/iopin.sym} 0 260 0 0 {name=port7 lab=bp2}
C {devices/iopin.sym} 0 300 0 0 {name=port8 lab=bn1}
C {devices/iopin.sym} 0 340 0 0 {name=port9 lab=tailg}
C {devices/iopin.sym} 0 380 0 0 {name=port10 lab=sinkg}
C {devices/iopin.sym} 0 420 0 0 {name=port11 lab=vcm}
C {devices/iopin.sym} 0 460 0 0 {name=port12 lab=vcmi}
C {devices/iopin.sym} 0 500 0 0 {name=port13 lab=vsum}
T {enable and bypass inverters} 240 0 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 320 120 0 0 {name=XMEI1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 340 90 340 70 {lab=enb}
C {devices/lab_pin.sym} 340 70 0 1 {name=lab1 lab=enb}
N 300 120 280 120 {lab=en}
C {devices/lab_pin.sym} 280 120 0 0 {name=lab2 lab=en}
N 340 150 340 170 {lab=avss}
C {devices/lab_pin.sym} 340 170 0 1 {name=lab3 lab=avss}
N 340 120 440 120 {lab=avss}
C {devices/lab_pin.sym} 440 120 0 1 {name=lab4 lab=avss}
T {logic inverter} 250 180 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 620 120 0 0 {name=XMEI2 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 640 150 640 170 {lab=enb}
C {devices/lab_pin.sym} 640 170 0 1 {name=lab5 lab=enb}
N 600 120 580 120 {lab=en}
C {devices/lab_pin.sym} 580 120 0 0 {name=lab6 lab=en}
N 640 90 640 70 {lab=avdd}
C {devices/lab_pin.sym} 640 70 0 1 {name=lab7 lab=avdd}
N 640 120 740 120 {lab=avdd}
C {devices/lab_pin.sym} 740 120 0 1 {name=lab8 lab=avdd}
T {logic inverter} 550 180 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 920 120 0 0 {name=XMBI1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 940 90 940 70 {lab=bypb}
C {devices/lab_pin.sym} 940 70 0 1 {name=lab9 lab=bypb}
N 900 120 880 120 {lab=byp}
C {devices/lab_pin.sym} 880 120 0 0 {name=lab10 lab=byp}
N 940 150 940 170 {lab=avss}
C {devices/lab_pin.sym} 940 170 0 1 {name=lab11 lab=avss}
N 940 120 1040 120 {lab=avss}
C {devices/lab_pin.sym} 1040 120 0 1 {name=lab12 lab=avss}
T {logic inverter} 840 180 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 1240 120 0 0 {name=XMBI2 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 1260 150 1260 170 {lab=bypb}
C {devices/lab_pin.sym} 1260 170 0 1 {name=lab13 lab=bypb}
N 1220 120 1200 120 {lab=byp}
C {devices/lab_pin.sym} 1200 120 0 0 {name=lab14 lab=byp}
N 1260 90 1260 70 {lab=avdd}
C {devices/lab_pin.sym} 1260 70 0 1 {name=lab15 lab=avdd}
N 1260 120 1360 120 {lab=avdd}
C {devices/lab_pin.sym} 1360 120 0 1 {name=lab16 lab=avdd}
T {logic inverter} 1160 180 0 0 0.25 0.25 {layer=13}
T {reference input} 240 250 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 320 360 0 0 {name=XMSH L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 340 330 340 310 {lab=iref}
C {devices/lab_pin.sym} 340 310 0 1 {name=lab17 lab=iref}
N 300 360 280 360 {lab=enb}
C {devices/lab_pin.sym} 280 360 0 0 {name=lab18 lab=enb}
N 340 390 340 410 {lab=avss}
C {devices/lab_pin.sym} 340 410 0 1 {name=lab19 lab=avss}
N 340 360 440 360 {lab=avss}
C {devices/lab_pin.sym} 440 360 0 1 {name=lab20 lab=avss}
T {shunts iref to avss in power-down} 240 420 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 620 360 0 0 {name=XMSW L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 640 330 640 310 {lab=iref}
C {devices/lab_pin.sym} 640 310 0 1 {name=lab21 lab=iref}
N 600 360 580 360 {lab=en}
C {devices/lab_pin.sym} 580 360 0 0 {name=lab22 lab=en}
N 640 390 640 410 {lab=nd}
C {devices/lab_pin.sym} 640 410 0 1 {name=lab23 lab=nd}
N 640 360 740 360 {lab=avss}
C {devices/lab_pin.sym} 740 360 0 1 {name=lab24 lab=avss}
T {series switch, 20 mV drop at 10 uA} 550 420 0 0 0.25 0.25 {layer=13}
T {NMOS reference} 240 490 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=XMR L=3 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 340 570 340 550 {lab=nd}
C {devices/lab_pin.sym} 340 550 0 1 {name=lab25 lab=nd}
N 300 600 280 600 {lab=nd}
C {devices/lab_pin.sym} 280 600 0 0 {name=lab26 lab=nd}
N 340 630 340 650 {lab=avss}
C {devices/lab_pin.sym} 340 650 0 1 {name=lab27 lab=avss}
N 340 600 440 600 {lab=avss}
C {devices/lab_pin.sym} 440 600 0 1 {name=lab28 lab=avss}
T {unit of the tail and sinks, needs
only iref so the bias always starts} 250 660 0 0 0.25 0.25 {layer=13}
T {NMOS copies for the PMOS branches} 240 750 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 320 880 0 0 {name=XMN1 L=3 W=112 nf=8 ad=16.24 as=20.3 pd=114.3 ps=142.9 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 340 850 340 830 {lab=bp1}
C {devices/lab_pin.sym} 340 830 0 1 {name=lab29 lab=bp1}
N 300 880 280 880 {lab=nd}
C {devices/lab_pin.sym} 280 880 0 0 {name=lab30 lab=nd}
N 340 910 340 930 {lab=avss}
C {devices/lab_pin.sym} 340 930 0 1 {name=lab31 lab=avss}
N 340 880 440 880 {lab=avss}
C {devices/lab_pin.sym} 440 880 0 1 {name=lab32 lab=avss}
T {80 uA into the PMOS reference: bp1
and vctl, 38 pF, within 0.1 mV when
byp opens, so the lines open on
their final level} 250 940 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 640 880 0 0 {name=XMN2 L=3 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 660 850 660 830 {lab=bp2}
C {devices/lab_pin.sym} 660 830 0 1 {name=lab33 lab=bp2}
N 620 880 600 880 {lab=nd}
C {devices/lab_pin.sym} 600 880 0 0 {name=lab34 lab=nd}
N 660 910 660 930 {lab=avss}
C {devices/lab_pin.sym} 660 930 0 1 {name=lab35 lab=avss}
N 660 880 760 880 {lab=avss}
C {devices/lab_pin.sym} 760 880 0 1 {name=lab36 lab=avss}
T {10 uA into the bp2 diode} 570 940 0 0 0.25 0.25 {layer=13}
T {PMOS reference, low-voltage cascode} 240 1070 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 320 1200 0 0 {name=XMPR L=3 W=320 nf=16 ad=46.4 as=52.2 pd=324.6 ps=365.2 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 340 1230 340 1250 {lab=px}
C {devices/lab_pin.sym} 340 1250 0 1 {name=lab37 lab=px}
N 300 1200 280 1200 {lab=bp1}
C {devices/lab_pin.sym} 280 1200 0 0 {name=lab38 lab=bp1}
N 340 1170 340 1150 {lab=avdd}
C {devices/lab_pin.sym} 340 1150 0 1 {name=lab39 lab=avdd}
N 340 1200 440 1200 {lab=avdd}
C {devices/lab_pin.sym} 440 1200 0 1 {name=lab40 lab=avdd}
T {eight units of the folding sources,
their current density} 240 1260 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 640 1200 0 0 {name=XMPRC L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 660 1230 660 1250 {lab=bp1}
C {devices/lab_pin.sym} 660 1250 0 1 {name=lab41 lab=bp1}
N 620 1200 600 1200 {lab=bp2}
C {devices/lab_pin.sym} 600 1200 0 0 {name=lab42 lab=bp2}
N 660 1170 660 1150 {lab=px}
C {devices/lab_pin.sym} 660 1150 0 1 {name=lab43 lab=px}
N 660 1200 760 1200 {lab=avdd}
C {devices/lab_pin.sym} 760 1200 0 1 {name=lab44 lab=avdd}
T {same density as the PMOS cascodes} 560 1260 0 0 0.25 0.25 {layer=13}
T {cascode gate references} 240 1350 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 320 1480 0 0 {name=XMPB L=2 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 340 1510 340 1530 {lab=bp2}
C {devices/lab_pin.sym} 340 1530 0 1 {name=lab45 lab=bp2}
N 300 1480 280 1480 {lab=bp2}
C {devices/lab_pin.sym} 280 1480 0 0 {name=lab46 lab=bp2}
N 340 1450 340 1430 {lab=avdd}
C {devices/lab_pin.sym} 340 1430 0 1 {name=lab47 lab=avdd}
N 340 1480 440 1480 {lab=avdd}
C {devices/lab_pin.sym} 440 1480 0 1 {name=lab48 lab=avdd}
T {weak diode: sources at Vds,sat + 45
mV at slow_hot} 240 1540 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 640 1480 0 0 {name=XMPN L=3 W=120 nf=6 ad=17.4 as=23.2 pd=121.7 ps=162.3 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 660 1510 660 1530 {lab=nb}
C {devices/lab_pin.sym} 660 1530 0 1 {name=lab49 lab=nb}
N 620 1480 600 1480 {lab=bp1}
C {devices/lab_pin.sym} 600 1480 0 0 {name=lab50 lab=bp1}
N 660 1450 660 1430 {lab=avdd}
C {devices/lab_pin.sym} 660 1430 0 1 {name=lab51 lab=avdd}
N 660 1480 760 1480 {lab=avdd}
C {devices/lab_pin.sym} 760 1480 0 1 {name=lab52 lab=avdd}
T {30 uA brings bn1 up with bp1, so the
sinks can take the current of the
sources in hold} 560 1540 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 960 1480 0 0 {name=XMPNC L=0.5 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 980 1510 980 1530 {lab=bn1}
C {devices/lab_pin.sym} 980 1530 0 1 {name=lab53 lab=bn1}
N 940 1480 920 1480 {lab=bp2}
C {devices/lab_pin.sym} 920 1480 0 0 {name=lab54 lab=bp2}
N 980 1450 980 1430 {lab=nb}
C {devices/lab_pin.sym} 980 1430 0 1 {name=lab55 lab=nb}
N 980 1480 1080 1480 {lab=avdd}
C {devices/lab_pin.sym} 1080 1480 0 1 {name=lab56 lab=avdd}
T {cascode of the bn1 branch, density
of the PMOS cascodes} 880 1540 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1480 0 0 {name=XMNB L=4 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 1300 1450 1300 1430 {lab=bn1}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=lab57 lab=bn1}
N 1260 1480 1240 1480 {lab=bn1}
C {devices/lab_pin.sym} 1240 1480 0 0 {name=lab58 lab=bn1}
N 1300 1510 1300 1530 {lab=avss}
C {devices/lab_pin.sym} 1300 1530 0 1 {name=lab59 lab=avss}
N 1300 1480 1400 1480 {lab=avss}
C {devices/lab_pin.sym} 1400 1480 0 1 {name=lab60 lab=avss}
T {weak diode: sinks at Vds,sat + 45 mV
at slow_hot} 1200 1540 0 0 0.25 0.25 {layer=13}
T {wake one-shot, about 0.3 us after en rises} 240 1650 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 1760 0 0 {name=XRDLY L=450 mult=1 model=res_high_po_0p35 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 320 1790 320 1810 {lab=en}
C {devices/lab_pin.sym} 320 1810 0 1 {name=lab61 lab=en}
N 320 1730 320 1710 {lab=dly}
C {devices/lab_pin.sym} 320 1710 0 1 {name=lab62 lab=dly}
N 300 1760 280 1760 {lab=avss}
C {devices/lab_pin.sym} 280 1760 0 0 {name=lab63 lab=avss}
T {450 kOhm with 1 pF, the boost runs
until bp1 is near its level} 230 1820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 1760 0 0 {name=XCDLY W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF"}
N 580 1730 580 1710 {lab=avss}
C {devices/lab_pin.sym} 580 1710 0 1 {name=lab64 lab=avss}
N 580 1790 580 1810 {lab=dly}
C {devices/lab_pin.sym} 580 1810 0 1 {name=lab65 lab=dly}
T {1 pF, inverter trips at 0.7 RC} 540 1820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 900 1760 0 0 {name=XMDR L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 920 1730 920 1710 {lab=dly}
C {devices/lab_pin.sym} 920 1710 0 1 {name=lab66 lab=dly}
N 880 1760 860 1760 {lab=enb}
C {devices/lab_pin.sym} 860 1760 0 0 {name=lab67 lab=enb}
N 920 1790 920 1810 {lab=avss}
C {devices/lab_pin.sym} 920 1810 0 1 {name=lab68 lab=avss}
N 920 1760 1020 1760 {lab=avss}
C {devices/lab_pin.sym} 1020 1760 0 1 {name=lab69 lab=avss}
T {empties the delay in power-down} 820 1820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1760 0 0 {name=XMDI1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 1220 1730 1220 1710 {lab=dlyb}
C {devices/lab_pin.sym} 1220 1710 0 1 {name=lab70 lab=dlyb}
N 1180 1760 1160 1760 {lab=dly}
C {devices/lab_pin.sym} 1160 1760 0 0 {name=lab71 lab=dly}
N 1220 1790 1220 1810 {lab=avss}
C {devices/lab_pin.sym} 1220 1810 0 1 {name=lab72 lab=avss}
N 1220 1760 1320 1760 {lab=avss}
C {devices/lab_pin.sym} 1320 1760 0 1 {name=lab73 lab=avss}
T {logic inverter} 1120 1820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1760 0 0 {name=XMDI2 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 1540 1790 1540 1810 {lab=dlyb}
C {devices/lab_pin.sym} 1540 1810 0 1 {name=lab74 lab=dlyb}
N 1500 1760 1480 1760 {lab=dly}
C {devices/lab_pin.sym} 1480 1760 0 0 {name=lab75 lab=dly}
N 1540 1730 1540 1710 {lab=avdd}
C {devices/lab_pin.sym} 1540 1710 0 1 {name=lab76 lab=avdd}
N 1540 1760 1640 1760 {lab=avdd}
C {devices/lab_pin.sym} 1640 1760 0 1 {name=lab77 lab=avdd}
T {logic inverter} 1440 1820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1760 0 0 {name=XMDN1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 1840 1730 1840 1710 {lab=boostb}
C {devices/lab_pin.sym} 1840 1710 0 1 {name=lab78 lab=boostb}
N 1800 1760 1780 1760 {lab=en}
C {devices/lab_pin.sym} 1780 1760 0 0 {name=lab79 lab=en}
N 1840 1790 1840 1810 {lab=bs1}
C {devices/lab_pin.sym} 1840 1810 0 1 {name=lab80 lab=bs1}
N 1840 1760 1940 1760 {lab=avss}
C {devices/lab_pin.sym} 1940 1760 0 1 {name=lab81 lab=avss}
T {boost while en is high and the delay
has not run out} 1750 1820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1760 0 0 {name=XMDN2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 2180 1730 2180 1710 {lab=bs1}
C {devices/lab_pin.sym} 2180 1710 0 1 {name=lab82 lab=bs1}
N 2140 1760 2120 1760 {lab=dlyb}
C {devices/lab_pin.sym} 2120 1760 0 0 {name=lab83 lab=dlyb}
N 2180 1790 2180 1810 {lab=avss}
C {devices/lab_pin.sym} 2180 1810 0 1 {name=lab84 lab=avss}
N 2180 1760 2280 1760 {lab=avss}
C {devices/lab_pin.sym} 2280 1760 0 1 {name=lab85 lab=avss}
T {logic nand} 2070 1820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 2460 1760 0 0 {name=XMDN3 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 2480 1790 2480 1810 {lab=boostb}
C {devices/lab_pin.sym} 2480 1810 0 1 {name=lab86 lab=boostb}
N 2440 1760 2420 1760 {lab=en}
C {devices/lab_pin.sym} 2420 1760 0 0 {name=lab87 lab=en}
N 2480 1730 2480 1710 {lab=avdd}
C {devices/lab_pin.sym} 2480 1710 0 1 {name=lab88 lab=avdd}
N 2480 1760 2580 1760 {lab=avdd}
C {devices/lab_pin.sym} 2580 1760 0 1 {name=lab89 lab=avdd}
T {logic nand} 2390 1820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 320 1960 0 0 {name=XMDN4 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 340 1990 340 2010 {lab=boostb}
C {devices/lab_pin.sym} 340 2010 0 1 {name=lab90 lab=boostb}
N 300 1960 280 1960 {lab=dlyb}
C {devices/lab_pin.sym} 280 1960 0 0 {name=lab91 lab=dlyb}
N 340 1930 340 1910 {lab=avdd}
C {devices/lab_pin.sym} 340 1910 0 1 {name=lab92 lab=avdd}
N 340 1960 440 1960 {lab=avdd}
C {devices/lab_pin.sym} 440 1960 0 1 {name=lab93 lab=avdd}
T {logic nand} 230 2020 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 660 1960 0 0 {name=XMDI3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 680 1930 680 1910 {lab=boost}
C {devices/lab_pin.sym} 680 1910 0 1 {name=lab94 lab=boost}
N 640 1960 620 1960 {lab=boostb}
C {devices/lab_pin.sym} 620 1960 0 0 {name=lab95 lab=boostb}
N 680 1990 680 2010 {lab=avss}
C {devices/lab_pin.sym} 680 2010 0 1 {name=lab96 lab=avss}
N 680 1960 780 1960 {lab=avss}
C {devices/lab_pin.sym} 780 1960 0 1 {name=lab97 lab=avss}
T {logic inverter} 550 2020 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1960 0 0 {name=XMDI4 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 1020 1990 1020 2010 {lab=boost}
C {devices/lab_pin.sym} 1020 2010 0 1 {name=lab98 lab=boost}
N 980 1960 960 1960 {lab=boostb}
C {devices/lab_pin.sym} 960 1960 0 0 {name=lab99 lab=boostb}
N 1020 1930 1020 1910 {lab=avdd}
C {devices/lab_pin.sym} 1020 1910 0 1 {name=lab100 lab=avdd}
N 1020 1960 1120 1960 {lab=avdd}
C {devices/lab_pin.sym} 1120 1960 0 1 {name=lab101 lab=avdd}
T {logic inverter} 890 2020 0 0 0.25 0.25 {layer=13}
T {wake boost} 240 2090 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 340 2200 0 0 {name=XMBS1 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 360 2170 360 2150 {lab=bp1}
C {devices/lab_pin.sym} 360 2150 0 1 {name=lab102 lab=bp1}
N 320 2200 300 2200 {lab=boost}
C {devices/lab_pin.sym} 300 2200 0 0 {name=lab103 lab=boost}
N 360 2230 360 2250 {lab=nb1}
C {devices/lab_pin.sym} 360 2250 0 1 {name=lab104 lab=nb1}
N 360 2200 460 2200 {lab=avss}
C {devices/lab_pin.sym} 460 2200 0 1 {name=lab105 lab=avss}
T {series switch of the bp1 boost} 240 2260 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 640 2200 0 0 {name=XMB1 L=1 W=70 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 660 2170 660 2150 {lab=nb1}
C {devices/lab_pin.sym} 660 2150 0 1 {name=lab106 lab=nb1}
N 620 2200 600 2200 {lab=nd}
C {devices/lab_pin.sym} 600 2200 0 0 {name=lab107 lab=nd}
N 660 2230 660 2250 {lab=avss}
C {devices/lab_pin.sym} 660 2250 0 1 {name=lab108 lab=avss}
N 660 2200 760 2200 {lab=avss}
C {devices/lab_pin.sym} 760 2200 0 1 {name=lab109 lab=avss}
T {about 150 uA slews bp1 and vctl, 38
pF, in 0.3 us} 570 2260 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 980 2200 0 0 {name=XMPB1 L=1 W=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 1000 2230 1000 2250 {lab=pb1}
C {devices/lab_pin.sym} 1000 2250 0 1 {name=lab110 lab=pb1}
N 960 2200 940 2200 {lab=bp1}
C {devices/lab_pin.sym} 940 2200 0 0 {name=lab111 lab=bp1}
N 1000 2170 1000 2150 {lab=avdd}
C {devices/lab_pin.sym} 1000 2150 0 1 {name=lab112 lab=avdd}
N 1000 2200 1100 2200 {lab=avdd}
C {devices/lab_pin.sym} 1100 2200 0 1 {name=lab113 lab=avdd}
T {boost diode at the density of the
sources} 900 2260 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2200 0 0 {name=XMPBS1 L=0.25 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 1340 2230 1340 2250 {lab=pb1}
C {devices/lab_pin.sym} 1340 2250 0 1 {name=lab114 lab=pb1}
N 1300 2200 1280 2200 {lab=boostb}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=lab115 lab=boostb}
N 1340 2170 1340 2150 {lab=bp1}
C {devices/lab_pin.sym} 1340 2150 0 1 {name=lab116 lab=bp1}
N 1340 2200 1440 2200 {lab=avdd}
C {devices/lab_pin.sym} 1440 2200 0 1 {name=lab117 lab=avdd}
T {series switch of the boost diode} 1210 2260 0 0 0.25 0.25 {layer=13}
T {line source, eight units} 240 2350 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 320 2480 0 0 {name=XMPL L=3 W=320 nf=8 ad=46.4 as=58 pd=322.3 ps=402.9 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 340 2510 340 2530 {lab=nlp}
C {devices/lab_pin.sym} 340 2530 0 1 {name=lab118 lab=nlp}
N 300 2480 280 2480 {lab=bp1}
C {devices/lab_pin.sym} 280 2480 0 0 {name=lab119 lab=bp1}
N 340 2450 340 2430 {lab=avdd}
C {devices/lab_pin.sym} 340 2430 0 1 {name=lab120 lab=avdd}
N 340 2480 440 2480 {lab=avdd}
C {devices/lab_pin.sym} 440 2480 0 1 {name=lab121 lab=avdd}
T {80 uA charges both lines, 14 pF, in
0.15 us} 240 2540 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 640 2480 0 0 {name=XMPLC L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 660 2510 660 2530 {lab=nl}
C {devices/lab_pin.sym} 660 2530 0 1 {name=lab122 lab=nl}
N 620 2480 600 2480 {lab=bp2}
C {devices/lab_pin.sym} 600 2480 0 0 {name=lab123 lab=bp2}
N 660 2450 660 2430 {lab=nlp}
C {devices/lab_pin.sym} 660 2430 0 1 {name=lab124 lab=nlp}
N 660 2480 760 2480 {lab=avdd}
C {devices/lab_pin.sym} 760 2480 0 1 {name=lab125 lab=avdd}
T {cascode at the density of the PMOS
cascodes} 560 2540 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 960 2480 0 0 {name=XMNLC L=1 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 980 2450 980 2430 {lab=nl}
C {devices/lab_pin.sym} 980 2430 0 1 {name=lab126 lab=nl}
N 940 2480 920 2480 {lab=bn1}
C {devices/lab_pin.sym} 920 2480 0 0 {name=lab127 lab=bn1}
N 980 2510 980 2530 {lab=nlx}
C {devices/lab_pin.sym} 980 2530 0 1 {name=lab128 lab=nlx}
N 980 2480 1080 2480 {lab=avss}
C {devices/lab_pin.sym} 1080 2480 0 1 {name=lab129 lab=avss}
T {low-voltage cascode at the density
of the output cascodes} 880 2540 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2480 0 0 {name=XMNL L=3 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 1280 2450 1280 2430 {lab=nlx}
C {devices/lab_pin.sym} 1280 2430 0 1 {name=lab130 lab=nlx}
N 1240 2480 1220 2480 {lab=nl}
C {devices/lab_pin.sym} 1220 2480 0 0 {name=lab131 lab=nl}
N 1280 2510 1280 2530 {lab=avss}
C {devices/lab_pin.sym} 1280 2530 0 1 {name=lab132 lab=avss}
N 1280 2480 1380 2480 {lab=avss}
C {devices/lab_pin.sym} 1380 2480 0 1 {name=lab133 lab=avss}
T {eight units of 10 um, the density of
the tail and sinks} 1190 2540 0 0 0.25 0.25 {layer=13}
T {kicked lines} 240 2630 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 2760 0 0 {name=XRT1 L=200 mult=1 model=res_high_po_0p35 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 320 2790 320 2810 {lab=nl}
C {devices/lab_pin.sym} 320 2810 0 1 {name=lab134 lab=nl}
N 320 2730 320 2710 {lab=rt1}
C {devices/lab_pin.sym} 320 2710 0 1 {name=lab135 lab=rt1}
N 300 2760 280 2760 {lab=avss}
C {devices/lab_pin.sym} 280 2760 0 0 {name=lab136 lab=avss}
T {tail line, five segments} 230 2820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 2760 0 0 {name=XRT2 L=200 mult=1 model=res_high_po_0p35 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 580 2790 580 2810 {lab=rt1}
C {devices/lab_pin.sym} 580 2810 0 1 {name=lab137 lab=rt1}
N 580 2730 580 2710 {lab=rt2}
C {devices/lab_pin.sym} 580 2710 0 1 {name=lab138 lab=rt2}
N 560 2760 540 2760 {lab=avss}
C {devices/lab_pin.sym} 540 2760 0 0 {name=lab139 lab=avss}
T {tail line} 490 2820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 2760 0 0 {name=XRT3 L=200 mult=1 model=res_high_po_0p35 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 840 2790 840 2810 {lab=rt2}
C {devices/lab_pin.sym} 840 2810 0 1 {name=lab140 lab=rt2}
N 840 2730 840 2710 {lab=rt3}
C {devices/lab_pin.sym} 840 2710 0 1 {name=lab141 lab=rt3}
N 820 2760 800 2760 {lab=avss}
C {devices/lab_pin.sym} 800 2760 0 0 {name=lab142 lab=avss}
T {tail line} 750 2820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 2760 0 0 {name=XRT4 L=200 mult=1 model=res_high_po_0p35 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 1100 2790 1100 2810 {lab=rt3}
C {devices/lab_pin.sym} 1100 2810 0 1 {name=lab143 lab=rt3}
N 1100 2730 1100 2710 {lab=rt4}
C {devices/lab_pin.sym} 1100 2710 0 1 {name=lab144 lab=rt4}
N 1080 2760 1060 2760 {lab=avss}
C {devices/lab_pin.sym} 1060 2760 0 0 {name=lab145 lab=avss}
T {tail line} 1010 2820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 2760 0 0 {name=XRT5 L=200 mult=1 model=res_high_po_0p35 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 1360 2790 1360 2810 {lab=rt4}
C {devices/lab_pin.sym} 1360 2810 0 1 {name=lab146 lab=rt4}
N 1360 2730 1360 2710 {lab=tailg}
C {devices/lab_pin.sym} 1360 2710 0 1 {name=lab147 lab=tailg}
N 1340 2760 1320 2760 {lab=avss}
C {devices/lab_pin.sym} 1320 2760 0 0 {name=lab148 lab=avss}
T {1 MOhm with 2.5 pF of line gives 1.1
us at fast} 1270 2820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 2760 0 0 {name=XRS1 L=200 mult=1 model=res_high_po_0p35 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 1680 2790 1680 2810 {lab=nl}
C {devices/lab_pin.sym} 1680 2810 0 1 {name=lab149 lab=nl}
N 1680 2730 1680 2710 {lab=rs1}
C {devices/lab_pin.sym} 1680 2710 0 1 {name=lab150 lab=rs1}
N 1660 2760 1640 2760 {lab=avss}
C {devices/lab_pin.sym} 1640 2760 0 0 {name=lab151 lab=avss}
T {sink line, two segments} 1590 2820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 1940 2760 0 0 {name=XRS2 L=200 mult=1 model=res_high_po_0p35 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 1940 2790 1940 2810 {lab=rs1}
C {devices/lab_pin.sym} 1940 2810 0 1 {name=lab152 lab=rs1}
N 1940 2730 1940 2710 {lab=sinkg}
C {devices/lab_pin.sym} 1940 2710 0 1 {name=lab153 lab=sinkg}
N 1920 2760 1900 2760 {lab=avss}
C {devices/lab_pin.sym} 1900 2760 0 0 {name=lab154 lab=avss}
T {0.4 MOhm with 6 pF of line} 1850 2820 0 0 0.25 0.25 {layer=13}
T {bypass gates} 240 2910 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 320 3040 0 0 {name=XMTB1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 340 3010 340 2990 {lab=nl}
C {devices/lab_pin.sym} 340 2990 0 1 {name=lab155 lab=nl}
N 300 3040 280 3040 {lab=byp}
C {devices/lab_pin.sym} 280 3040 0 0 {name=lab156 lab=byp}
N 340 3070 340 3090 {lab=tailg}
C {devices/lab_pin.sym} 340 3090 0 1 {name=lab157 lab=tailg}
N 340 3040 440 3040 {lab=avss}
C {devices/lab_pin.sym} 440 3040 0 1 {name=lab158 lab=avss}
T {shorts the tail line while waking} 240 3100 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 640 3040 0 0 {name=XMTB2 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 660 3070 660 3090 {lab=nl}
C {devices/lab_pin.sym} 660 3090 0 1 {name=lab159 lab=nl}
N 620 3040 600 3040 {lab=bypb}
C {devices/lab_pin.sym} 600 3040 0 0 {name=lab160 lab=bypb}
N 660 3010 660 2990 {lab=tailg}
C {devices/lab_pin.sym} 660 2990 0 1 {name=lab161 lab=tailg}
N 660 3040 760 3040 {lab=avdd}
C {devices/lab_pin.sym} 760 3040 0 1 {name=lab162 lab=avdd}
T {shorts the tail line while waking} 550 3100 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 960 3040 0 0 {name=XMSB1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 980 3010 980 2990 {lab=nl}
C {devices/lab_pin.sym} 980 2990 0 1 {name=lab163 lab=nl}
N 940 3040 920 3040 {lab=byp}
C {devices/lab_pin.sym} 920 3040 0 0 {name=lab164 lab=byp}
N 980 3070 980 3090 {lab=sinkg}
C {devices/lab_pin.sym} 980 3090 0 1 {name=lab165 lab=sinkg}
N 980 3040 1080 3040 {lab=avss}
C {devices/lab_pin.sym} 1080 3040 0 1 {name=lab166 lab=avss}
T {shorts the sink line while waking} 880 3100 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 1280 3040 0 0 {name=XMSB2 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 1300 3070 1300 3090 {lab=nl}
C {devices/lab_pin.sym} 1300 3090 0 1 {name=lab167 lab=nl}
N 1260 3040 1240 3040 {lab=bypb}
C {devices/lab_pin.sym} 1240 3040 0 0 {name=lab168 lab=bypb}
N 1300 3010 1300 2990 {lab=sinkg}
C {devices/lab_pin.sym} 1300 2990 0 1 {name=lab169 lab=sinkg}
N 1300 3040 1400 3040 {lab=avdd}
C {devices/lab_pin.sym} 1400 3040 0 1 {name=lab170 lab=avdd}
T {shorts the sink line while waking} 1190 3100 0 0 0.25 0.25 {layer=13}
T {power-down pulls} 240 3170 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 320 3280 0 0 {name=XMP1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 340 3250 340 3230 {lab=nd}
C {devices/lab_pin.sym} 340 3230 0 1 {name=lab171 lab=nd}
N 300 3280 280 3280 {lab=enb}
C {devices/lab_pin.sym} 280 3280 0 0 {name=lab172 lab=enb}
N 340 3310 340 3330 {lab=avss}
C {devices/lab_pin.sym} 340 3330 0 1 {name=lab173 lab=avss}
N 340 3280 440 3280 {lab=avss}
C {devices/lab_pin.sym} 440 3280 0 1 {name=lab174 lab=avss}
T {mirrors off} 240 3340 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 640 3280 0 0 {name=XMP2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 660 3250 660 3230 {lab=tailg}
C {devices/lab_pin.sym} 660 3230 0 1 {name=lab175 lab=tailg}
N 620 3280 600 3280 {lab=enb}
C {devices/lab_pin.sym} 600 3280 0 0 {name=lab176 lab=enb}
N 660 3310 660 3330 {lab=avss}
C {devices/lab_pin.sym} 660 3330 0 1 {name=lab177 lab=avss}
N 660 3280 760 3280 {lab=avss}
C {devices/lab_pin.sym} 760 3280 0 1 {name=lab178 lab=avss}
T {tail off without waiting for the
line} 560 3340 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 960 3280 0 0 {name=XMP3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 980 3250 980 3230 {lab=sinkg}
C {devices/lab_pin.sym} 980 3230 0 1 {name=lab179 lab=sinkg}
N 940 3280 920 3280 {lab=enb}
C {devices/lab_pin.sym} 920 3280 0 0 {name=lab180 lab=enb}
N 980 3310 980 3330 {lab=avss}
C {devices/lab_pin.sym} 980 3330 0 1 {name=lab181 lab=avss}
N 980 3280 1080 3280 {lab=avss}
C {devices/lab_pin.sym} 1080 3280 0 1 {name=lab182 lab=avss}
T {sinks off} 880 3340 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1280 3280 0 0 {name=XMP4 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 1300 3250 1300 3230 {lab=bn1}
C {devices/lab_pin.sym} 1300 3230 0 1 {name=lab183 lab=bn1}
N 1260 3280 1240 3280 {lab=enb}
C {devices/lab_pin.sym} 1240 3280 0 0 {name=lab184 lab=enb}
N 1300 3310 1300 3330 {lab=avss}
C {devices/lab_pin.sym} 1300 3330 0 1 {name=lab185 lab=avss}
N 1300 3280 1400 3280 {lab=avss}
C {devices/lab_pin.sym} 1400 3280 0 1 {name=lab186 lab=avss}
T {cascodes off} 1200 3340 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 1580 3280 0 0 {name=XMP5 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 1600 3310 1600 3330 {lab=bp1}
C {devices/lab_pin.sym} 1600 3330 0 1 {name=lab187 lab=bp1}
N 1560 3280 1540 3280 {lab=en}
C {devices/lab_pin.sym} 1540 3280 0 0 {name=lab188 lab=en}
N 1600 3250 1600 3230 {lab=avdd}
C {devices/lab_pin.sym} 1600 3230 0 1 {name=lab189 lab=avdd}
N 1600 3280 1700 3280 {lab=avdd}
C {devices/lab_pin.sym} 1700 3280 0 1 {name=lab190 lab=avdd}
T {sources off} 1510 3340 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 1880 3280 0 0 {name=XMP6 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 1900 3310 1900 3330 {lab=bp2}
C {devices/lab_pin.sym} 1900 3330 0 1 {name=lab191 lab=bp2}
N 1860 3280 1840 3280 {lab=en}
C {devices/lab_pin.sym} 1840 3280 0 0 {name=lab192 lab=en}
N 1900 3250 1900 3230 {lab=avdd}
C {devices/lab_pin.sym} 1900 3230 0 1 {name=lab193 lab=avdd}
N 1900 3280 2000 3280 {lab=avdd}
C {devices/lab_pin.sym} 2000 3280 0 1 {name=lab194 lab=avdd}
T {PMOS cascodes off} 1810 3340 0 0 0.25 0.25 {layer=13}
T {common-mode divider, 12 equal units} 240 3430 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 320 3560 0 0 {name=XMDT L=0.25 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 model=pfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 340 3590 340 3610 {lab=dtop}
C {devices/lab_pin.sym} 340 3610 0 1 {name=lab195 lab=dtop}
N 300 3560 280 3560 {lab=enb}
C {devices/lab_pin.sym} 280 3560 0 0 {name=lab196 lab=enb}
N 340 3530 340 3510 {lab=avdd}
C {devices/lab_pin.sym} 340 3510 0 1 {name=lab197 lab=avdd}
N 340 3560 440 3560 {lab=avdd}
C {devices/lab_pin.sym} 440 3560 0 1 {name=lab198 lab=avdd}
T {series switch, 10 Ohm against 30
kOhm} 240 3620 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_1p41.sym} 640 3560 0 0 {name=XRD1 L=11 mult=1 model=res_high_po_1p41 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 640 3590 640 3610 {lab=dtop}
C {devices/lab_pin.sym} 640 3610 0 1 {name=lab199 lab=dtop}
N 640 3530 640 3510 {lab=d1}
C {devices/lab_pin.sym} 640 3510 0 1 {name=lab200 lab=d1}
N 620 3560 600 3560 {lab=avss}
C {devices/lab_pin.sym} 600 3560 0 0 {name=lab201 lab=avss}
T {2.5 kOhm unit, wide for matching} 550 3620 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 3560 0 0 {name=XRD2 L=11 mult=1 model=res_high_po_1p41 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 940 3590 940 3610 {lab=d1}
C {devices/lab_pin.sym} 940 3610 0 1 {name=lab202 lab=d1}
N 940 3530 940 3510 {lab=d2}
C {devices/lab_pin.sym} 940 3510 0 1 {name=lab203 lab=d2}
N 920 3560 900 3560 {lab=avss}
C {devices/lab_pin.sym} 900 3560 0 0 {name=lab204 lab=avss}
T {unit} 850 3620 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 3560 0 0 {name=XRD3 L=11 mult=1 model=res_high_po_1p41 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 1200 3590 1200 3610 {lab=d2}
C {devices/lab_pin.sym} 1200 3610 0 1 {name=lab205 lab=d2}
N 1200 3530 1200 3510 {lab=d3}
C {devices/lab_pin.sym} 1200 3510 0 1 {name=lab206 lab=d3}
N 1180 3560 1160 3560 {lab=avss}
C {devices/lab_pin.sym} 1160 3560 0 0 {name=lab207 lab=avss}
T {unit} 1110 3620 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_1p41.sym} 1460 3560 0 0 {name=XRD4 L=11 mult=1 model=res_high_po_1p41 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 1460 3590 1460 3610 {lab=d3}
C {devices/lab_pin.sym} 1460 3610 0 1 {name=lab208 lab=d3}
N 1460 3530 1460 3510 {lab=d4}
C {devices/lab_pin.sym} 1460 3510 0 1 {name=lab209 lab=d4}
N 1440 3560 1420 3560 {lab=avss}
C {devices/lab_pin.sym} 1420 3560 0 0 {name=lab210 lab=avss}
T {unit} 1370 3620 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_1p41.sym} 1720 3560 0 0 {name=XRD5 L=11 mult=1 model=res_high_po_1p41 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 1720 3590 1720 3610 {lab=d4}
C {devices/lab_pin.sym} 1720 3610 0 1 {name=lab211 lab=d4}
N 1720 3530 1720 3510 {lab=vsum}
C {devices/lab_pin.sym} 1720 3510 0 1 {name=lab212 lab=vsum}
N 1700 3560 1680 3560 {lab=avss}
C {devices/lab_pin.sym} 1680 3560 0 0 {name=lab213 lab=avss}
T {vsum is 7/12 of avdd} 1630 3620 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_1p41.sym} 1980 3560 0 0 {name=XRD6 L=11 mult=1 model=res_high_po_1p41 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 1980 3590 1980 3610 {lab=vsum}
C {devices/lab_pin.sym} 1980 3610 0 1 {name=lab214 lab=vsum}
N 1980 3530 1980 3510 {lab=vcmi}
C {devices/lab_pin.sym} 1980 3510 0 1 {name=lab215 lab=vcmi}
N 1960 3560 1940 3560 {lab=avss}
C {devices/lab_pin.sym} 1940 3560 0 0 {name=lab216 lab=avss}
T {vcmi is 1/2 of avdd} 1890 3620 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 3560 0 0 {name=XRD7 L=11 mult=1 model=res_high_po_1p41 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 2240 3590 2240 3610 {lab=vcmi}
C {devices/lab_pin.sym} 2240 3610 0 1 {name=lab217 lab=vcmi}
N 2240 3530 2240 3510 {lab=d7}
C {devices/lab_pin.sym} 2240 3510 0 1 {name=lab218 lab=d7}
N 2220 3560 2200 3560 {lab=avss}
C {devices/lab_pin.sym} 2200 3560 0 0 {name=lab219 lab=avss}
T {unit} 2150 3620 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_1p41.sym} 2500 3560 0 0 {name=XRD8 L=11 mult=1 model=res_high_po_1p41 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 2500 3590 2500 3610 {lab=d7}
C {devices/lab_pin.sym} 2500 3610 0 1 {name=lab220 lab=d7}
N 2500 3530 2500 3510 {lab=d8}
C {devices/lab_pin.sym} 2500 3510 0 1 {name=lab221 lab=d8}
N 2480 3560 2460 3560 {lab=avss}
C {devices/lab_pin.sym} 2460 3560 0 0 {name=lab222 lab=avss}
T {unit} 2410 3620 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 3760 0 0 {name=XRD9 L=11 mult=1 model=res_high_po_1p41 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 320 3790 320 3810 {lab=d8}
C {devices/lab_pin.sym} 320 3810 0 1 {name=lab223 lab=d8}
N 320 3730 320 3710 {lab=d9}
C {devices/lab_pin.sym} 320 3710 0 1 {name=lab224 lab=d9}
N 300 3760 280 3760 {lab=avss}
C {devices/lab_pin.sym} 280 3760 0 0 {name=lab225 lab=avss}
T {unit} 230 3820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_1p41.sym} 580 3760 0 0 {name=XRD10 L=11 mult=1 model=res_high_po_1p41 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 580 3790 580 3810 {lab=d9}
C {devices/lab_pin.sym} 580 3810 0 1 {name=lab226 lab=d9}
N 580 3730 580 3710 {lab=d10}
C {devices/lab_pin.sym} 580 3710 0 1 {name=lab227 lab=d10}
N 560 3760 540 3760 {lab=avss}
C {devices/lab_pin.sym} 540 3760 0 0 {name=lab228 lab=avss}
T {unit} 490 3820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 3760 0 0 {name=XRD11 L=11 mult=1 model=res_high_po_1p41 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 840 3790 840 3810 {lab=d10}
C {devices/lab_pin.sym} 840 3810 0 1 {name=lab229 lab=d10}
N 840 3730 840 3710 {lab=d11}
C {devices/lab_pin.sym} 840 3710 0 1 {name=lab230 lab=d11}
N 820 3760 800 3760 {lab=avss}
C {devices/lab_pin.sym} 800 3760 0 0 {name=lab231 lab=avss}
T {unit} 750 3820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 3760 0 0 {name=XRD12 L=11 mult=1 model=res_high_po_1p41 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 1100 3790 1100 3810 {lab=d11}
C {devices/lab_pin.sym} 1100 3810 0 1 {name=lab232 lab=d11}
N 1100 3730 1100 3710 {lab=dbot}
C {devices/lab_pin.sym} 1100 3710 0 1 {name=lab233 lab=dbot}
N 1080 3760 1060 3760 {lab=avss}
C {devices/lab_pin.sym} 1060 3760 0 0 {name=lab234 lab=avss}
T {unit} 1010 3820 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1340 3760 0 0 {name=XMDB L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 model=nfet_01v8 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 1360 3730 1360 3710 {lab=dbot}
C {devices/lab_pin.sym} 1360 3710 0 1 {name=lab235 lab=dbot}
N 1320 3760 1300 3760 {lab=en}
C {devices/lab_pin.sym} 1300 3760 0 0 {name=lab236 lab=en}
N 1360 3790 1360 3810 {lab=avss}
C {devices/lab_pin.sym} 1360 3810 0 1 {name=lab237 lab=avss}
N 1360 3760 1460 3760 {lab=avss}
C {devices/lab_pin.sym} 1460 3760 0 1 {name=lab238 lab=avss}
T {series switch} 1270 3820 0 0 0.25 0.25 {layer=13}
T {vcm keep-alive, on in power-down too} 240 3890 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 4000 0 0 {name=XRK1 L=1000 mult=1 model=res_high_po_0p35 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 320 4030 320 4050 {lab=avdd}
C {devices/lab_pin.sym} 320 4050 0 1 {name=lab239 lab=avdd}
N 320 3970 320 3950 {lab=rk1}
C {devices/lab_pin.sym} 320 3950 0 1 {name=lab240 lab=rk1}
N 300 4000 280 4000 {lab=avss}
C {devices/lab_pin.sym} 280 4000 0 0 {name=lab241 lab=avss}
T {6 MOhm string holds vcm at avdd/2 in
power-down, 0.4 uA at ff 1.98 V} 230 4060 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 4000 0 0 {name=XRK2 L=1000 mult=1 model=res_high_po_0p35 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 640 4030 640 4050 {lab=rk1}
C {devices/lab_pin.sym} 640 4050 0 1 {name=lab242 lab=rk1}
N 640 3970 640 3950 {lab=rk2}
C {devices/lab_pin.sym} 640 3950 0 1 {name=lab243 lab=rk2}
N 620 4000 600 4000 {lab=avss}
C {devices/lab_pin.sym} 600 4000 0 0 {name=lab244 lab=avss}
T {keep-alive string} 550 4060 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 4000 0 0 {name=XRK3 L=1000 mult=1 model=res_high_po_0p35 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 900 4030 900 4050 {lab=rk2}
C {devices/lab_pin.sym} 900 4050 0 1 {name=lab245 lab=rk2}
N 900 3970 900 3950 {lab=vcm}
C {devices/lab_pin.sym} 900 3950 0 1 {name=lab246 lab=vcm}
N 880 4000 860 4000 {lab=avss}
C {devices/lab_pin.sym} 860 4000 0 0 {name=lab247 lab=avss}
T {keep-alive string} 810 4060 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 4000 0 0 {name=XRK4 L=1000 mult=1 model=res_high_po_0p35 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 1160 4030 1160 4050 {lab=vcm}
C {devices/lab_pin.sym} 1160 4050 0 1 {name=lab248 lab=vcm}
N 1160 3970 1160 3950 {lab=rk4}
C {devices/lab_pin.sym} 1160 3950 0 1 {name=lab249 lab=rk4}
N 1140 4000 1120 4000 {lab=avss}
C {devices/lab_pin.sym} 1120 4000 0 0 {name=lab250 lab=avss}
T {keep-alive string} 1070 4060 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 1420 4000 0 0 {name=XRK5 L=1000 mult=1 model=res_high_po_0p35 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 1420 4030 1420 4050 {lab=rk4}
C {devices/lab_pin.sym} 1420 4050 0 1 {name=lab251 lab=rk4}
N 1420 3970 1420 3950 {lab=rk5}
C {devices/lab_pin.sym} 1420 3950 0 1 {name=lab252 lab=rk5}
N 1400 4000 1380 4000 {lab=avss}
C {devices/lab_pin.sym} 1380 4000 0 0 {name=lab253 lab=avss}
T {keep-alive string} 1330 4060 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 4000 0 0 {name=XRK6 L=1000 mult=1 model=res_high_po_0p35 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L mult=@mult"}
N 1680 4030 1680 4050 {lab=rk5}
C {devices/lab_pin.sym} 1680 4050 0 1 {name=lab254 lab=rk5}
N 1680 3970 1680 3950 {lab=avss}
C {devices/lab_pin.sym} 1680 3950 0 1 {name=lab255 lab=avss}
N 1660 4000 1640 4000 {lab=avss}
C {devices/lab_pin.sym} 1640 4000 0 0 {name=lab256 lab=avss}
T {keep-alive string} 1590 4060 0 0 0.25 0.25 {layer=13}
T {pin gate, open while byp is closed} 240 4150 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 4280 0 0 {name=XMVN L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 340 4250 340 4230 {lab=vcm}
C {devices/lab_pin.sym} 340 4230 0 1 {name=lab257 lab=vcm}
N 300 4280 280 4280 {lab=bypb}
C {devices/lab_pin.sym} 280 4280 0 0 {name=lab258 lab=bypb}
N 340 4310 340 4330 {lab=vcmi}
C {devices/lab_pin.sym} 340 4330 0 1 {name=lab259 lab=vcmi}
N 340 4280 440 4280 {lab=avss}
C {devices/lab_pin.sym} 440 4280 0 1 {name=lab260 lab=avss}
T {while the bias wakes, the CMFB
preset pulls vcmi and must not move
the pin} 230 4340 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 4280 0 0 {name=XMVP L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_lvt spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
N 660 4310 660 4330 {lab=vcm}
C {devices/lab_pin.sym} 660 4330 0 1 {name=lab261 lab=vcm}
N 620 4280 600 4280 {lab=byp}
C {devices/lab_pin.sym} 600 4280 0 0 {name=lab262 lab=byp}
N 660 4250 660 4230 {lab=vcmi}
C {devices/lab_pin.sym} 660 4230 0 1 {name=lab263 lab=vcmi}
N 660 4280 760 4280 {lab=avdd}
C {devices/lab_pin.sym} 760 4280 0 1 {name=lab264 lab=avdd}
T {lvt passes mid-rail at slow} 560 4340 0 0 0.25 0.25 {layer=13}
T {divider decoupling} 240 4450 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 4560 0 0 {name=XCV1 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF"}
N 280 4530 280 4510 {lab=avss}
C {devices/lab_pin.sym} 280 4510 0 1 {name=lab265 lab=avss}
N 280 4590 280 4610 {lab=vcmi}
C {devices/lab_pin.sym} 280 4610 0 1 {name=lab266 lab=vcmi}
T {1 pF holds vcmi through the CMFB
charge} 240 4620 0 0 0.25 0.25 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 4560 0 0 {name=XCV2 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix="" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF"}
N 580 4530 580 4510 {lab=avss}
C {devices/lab_pin.sym} 580 4510 0 1 {name=lab267 lab=avss}
N 580 4590 580 4610 {lab=vsum}
C {devices/lab_pin.sym} 580 4610 0 1 {name=lab268 lab=vsum}
T {1 pF holds vsum through the reset
charge} 540 4620 0 0 0.25 0.25 {layer=13}
T {wire loads} 240 4710 0 0 0.4 0.4 {layer=4}
C {devices/capa.sym} 280 4840 0 0 {name=C1 value=20f format="@name @pinlist @value"}
N 280 4810 280 4790 {lab=nd}
C {devices/lab_pin.sym} 280 4790 0 1 {name=lab269 lab=nd}
N 280 4870 280 4890 {lab=avss}
C {devices/lab_pin.sym} 280 4890 0 1 {name=lab270 lab=avss}
T {reference routing} 240 4900 0 0 0.25 0.25 {layer=13}
C {devices/capa.sym} 480 4840 0 0 {name=C2 value=50f format="@name @pinlist @value"}
N 480 4810 480 4790 {lab=tailg}
C {devices/lab_pin.sym} 480 4790 0 1 {name=lab271 lab=tailg}
N 480 4870 480 4890 {lab=avss}
C {devices/lab_pin.sym} 480 4890 0 1 {name=lab272 lab=avss}
T {tail line routing to the OTA} 440 4900 0 0 0.25 0.25 {layer=13}
C {devices/capa.sym} 760 4840 0 0 {name=C3 value=50f format="@name @pinlist @value"}
N 760 4810 760 4790 {lab=sinkg}
C {devices/lab_pin.sym} 760 4790 0 1 {name=lab273 lab=sinkg}
N 760 4870 760 4890 {lab=avss}
C {devices/lab_pin.sym} 760 4890 0 1 {name=lab274 lab=avss}
T {sink line routing to the OTA} 720 4900 0 0 0.25 0.25 {layer=13}
C {devices/capa.sym} 1040 4840 0 0 {name=C4 value=50f format="@name @pinlist @value"}
N 1040 4810 1040 4790 {lab=vcmi}
C {devices/lab_pin.sym} 1040 4790 0 1 {name=lab275 lab=vcmi}
N 1040 4870 1040 4890 {lab=avss}
C {devices/lab_pin.sym} 1040 4890 0 1 {name=lab276 lab=avss}
T {vcmi routing to the CMFB} 1000 4900 0 0 0.25 0.25 {layer=13}
C {devices/capa.sym} 1280 4840 0 0 {name=C6 value=30f format="@name @pinlist @value"}
N 1280 4810 1280 4790 {lab=vcm}
C {devices/lab_pin.sym} 1280 4790 0 1 {name=lab277 lab=vcm}
N 1280 4870 1280 4890 {lab=avss}
C {devices/lab_pin.sym} 1280 4890 0 1 {name=lab278 lab=avss}
T {vcm routing to the pin} 1240 4900 0 0 0.25 0.25 {layer=13}
C {devices/capa.sym} 1500 4840 0 0 {name=C5 value=30f format="@name @pinlist @value"}
N 1500 4810 1500 4790 {lab=vsum}
C {devices/lab_pin.sym} 1500 4790 0 1 {name=lab279 lab=vsum}
N 1500 4870 1500 4890 {lab=avss}
C {devices/lab_pin.sym} 1500 4890 0 1 {name=lab280 lab=avss}
T {vsum routing to the switches} 1460 4900 0 0 0.25 0.25 {layer=13}
