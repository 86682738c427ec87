v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -460 2000 -460 {}
L 4 0 -380 2000 -380 {}
T {pga.sch  analog top, the five blocks wired} 20 -440 0 0 0.6 0.6 {}

C {devices/iopin.sym} 160 -340 0 1 {name=port1 lab=avdd}
C {devices/iopin.sym} 160 -200 0 1 {name=port9 lab=p1}
C {devices/iopin.sym} 160 -180 0 1 {name=port10 lab=p1d}
C {devices/iopin.sym} 160 -160 0 1 {name=port11 lab=p2}
C {devices/iopin.sym} 160 -140 0 1 {name=port12 lab=p2d}
C {devices/iopin.sym} 160 -120 0 1 {name=port16 lab=clk_en}
C {devices/iopin.sym} 160 -100 0 1 {name=port15 lab=hold}
C {devices/iopin.sym} 160 -80 0 1 {name=port14 lab=byp}
C {devices/iopin.sym} 160 -60 0 1 {name=port17 lab=gs1}
C {devices/iopin.sym} 160 -40 0 1 {name=port18 lab=gs0}
C {devices/iopin.sym} 160 -20 0 1 {name=port3 lab=inp}
C {devices/iopin.sym} 160 0 0 1 {name=port4 lab=inn}
C {devices/iopin.sym} 160 420 0 1 {name=port8 lab=iref}
C {devices/iopin.sym} 160 460 0 1 {name=port13 lab=en}
C {devices/iopin.sym} 160 560 0 1 {name=port2 lab=avss}
C {devices/iopin.sym} 1940 -60 0 0 {name=port5 lab=outp}
C {devices/iopin.sym} 1940 -20 0 0 {name=port6 lab=outn}
C {devices/iopin.sym} 1940 450 0 0 {name=port7 lab=vcm}

C {switches.sym} 400 0 0 0 {name=XSW}
N 160 -200 320 -200 {}
N 160 -180 320 -180 {}
N 160 -160 320 -160 {}
N 160 -140 320 -140 {}
N 160 -120 320 -120 {}
N 160 -100 320 -100 {}
N 160 -80 320 -80 {}
N 160 -60 320 -60 {}
N 160 -40 320 -40 {}
N 160 -20 320 -20 {}
N 160 0 320 0 {}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l2 lab=avss}
C {devices/lab_pin.sym} 320 20 0 0 {name=l3 lab=sump}
C {devices/lab_pin.sym} 320 40 0 0 {name=l4 lab=sumn}
C {devices/lab_pin.sym} 320 60 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 320 80 0 0 {name=l6 lab=outn}
C {devices/lab_pin.sym} 320 100 0 0 {name=l7 lab=vcmi}
C {devices/lab_pin.sym} 320 120 0 0 {name=l8 lab=vsum}
C {devices/lab_pin.sym} 320 140 0 0 {name=l9 lab=bota_p}
C {devices/lab_pin.sym} 320 160 0 0 {name=l10 lab=botb_p}
C {devices/lab_pin.sym} 320 180 0 0 {name=l11 lab=botc_p}
C {devices/lab_pin.sym} 320 200 0 0 {name=l12 lab=botd_p}
C {devices/lab_pin.sym} 320 220 0 0 {name=l13 lab=bota_n}
C {devices/lab_pin.sym} 480 -240 0 1 {name=l14 lab=botb_n}
C {devices/lab_pin.sym} 480 -220 0 1 {name=l15 lab=botc_n}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l16 lab=botd_n}
C {devices/lab_pin.sym} 480 -180 0 1 {name=l17 lab=kt1a}
C {devices/lab_pin.sym} 480 -160 0 1 {name=l18 lab=kt1b}
C {devices/lab_pin.sym} 480 -140 0 1 {name=l19 lab=kt2a}
C {devices/lab_pin.sym} 480 -120 0 1 {name=l20 lab=kt2b}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l21 lab=kt4a}
C {devices/lab_pin.sym} 480 -80 0 1 {name=l22 lab=kt4b}
C {devices/lab_pin.sym} 480 -60 0 1 {name=l23 lab=kt8a}
C {devices/lab_pin.sym} 480 -40 0 1 {name=l24 lab=kt8b}
C {devices/lab_pin.sym} 480 -20 0 1 {name=l25 lab=ks1a}
C {devices/lab_pin.sym} 480 0 0 1 {name=l26 lab=ks1b}
C {devices/lab_pin.sym} 480 20 0 1 {name=l27 lab=ks2a}
C {devices/lab_pin.sym} 480 40 0 1 {name=l28 lab=ks2b}
C {devices/lab_pin.sym} 480 60 0 1 {name=l29 lab=ks4a}
C {devices/lab_pin.sym} 480 80 0 1 {name=l30 lab=ks4b}
C {devices/lab_pin.sym} 480 100 0 1 {name=l31 lab=ks8a}
C {devices/lab_pin.sym} 480 120 0 1 {name=l32 lab=ks8b}
C {devices/lab_pin.sym} 480 140 0 1 {name=l33 lab=p1o}
C {devices/lab_pin.sym} 480 160 0 1 {name=l34 lab=p1bo}
C {devices/lab_pin.sym} 480 180 0 1 {name=l35 lab=p2o}
C {devices/lab_pin.sym} 480 200 0 1 {name=l36 lab=p2bo}
C {devices/lab_pin.sym} 480 220 0 1 {name=l37 lab=cx}

C {cap_array.sym} 800 -100 0 0 {name=XCAP}
C {devices/lab_pin.sym} 720 -160 0 0 {name=l38 lab=avss}
C {devices/lab_pin.sym} 720 -140 0 0 {name=l39 lab=sump}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l40 lab=sumn}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l41 lab=bota_p}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l42 lab=botb_p}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l43 lab=botc_p}
C {devices/lab_pin.sym} 880 -160 0 1 {name=l44 lab=botd_p}
C {devices/lab_pin.sym} 880 -140 0 1 {name=l45 lab=bota_n}
C {devices/lab_pin.sym} 880 -120 0 1 {name=l46 lab=botb_n}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l47 lab=botc_n}
C {devices/lab_pin.sym} 880 -80 0 1 {name=l48 lab=botd_n}

C {ota_core.sym} 1200 0 0 0 {name=XOTA}
C {devices/lab_pin.sym} 1120 -140 0 0 {name=l49 lab=avdd}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l50 lab=avss}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l51 lab=sumn}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l52 lab=sump}
C {devices/lab_pin.sym} 1120 -60 0 0 {name=l53 lab=outp}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=l54 lab=outn}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l55 lab=bp1}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l56 lab=vctl}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l57 lab=bp2}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l58 lab=bn1}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l59 lab=tailg}
C {devices/lab_pin.sym} 1120 80 0 0 {name=l60 lab=sinkg}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l61 lab=kt1a}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l62 lab=kt1b}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l63 lab=kt2a}
C {devices/lab_pin.sym} 1280 -140 0 1 {name=l64 lab=kt2b}
C {devices/lab_pin.sym} 1280 -120 0 1 {name=l65 lab=kt4a}
C {devices/lab_pin.sym} 1280 -100 0 1 {name=l66 lab=kt4b}
C {devices/lab_pin.sym} 1280 -80 0 1 {name=l67 lab=kt8a}
C {devices/lab_pin.sym} 1280 -60 0 1 {name=l68 lab=kt8b}
C {devices/lab_pin.sym} 1280 -40 0 1 {name=l69 lab=ks1a}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=l70 lab=ks1b}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l71 lab=ks2a}
C {devices/lab_pin.sym} 1280 20 0 1 {name=l72 lab=ks2b}
C {devices/lab_pin.sym} 1280 40 0 1 {name=l73 lab=ks4a}
C {devices/lab_pin.sym} 1280 60 0 1 {name=l74 lab=ks4b}
C {devices/lab_pin.sym} 1280 80 0 1 {name=l75 lab=ks8a}
C {devices/lab_pin.sym} 1280 100 0 1 {name=l76 lab=ks8b}
C {devices/lab_pin.sym} 1280 120 0 1 {name=l77 lab=cx}
T {The OTA's inp pin takes sumn and its inn takes sump.} 1040 200 0 0 0.25 0.25 {layer=8}

C {cmfb.sym} 1600 0 0 0 {name=XCMFB}
C {devices/lab_pin.sym} 1520 -60 0 0 {name=l78 lab=avdd}
C {devices/lab_pin.sym} 1520 -40 0 0 {name=l79 lab=avss}
C {devices/lab_pin.sym} 1520 -20 0 0 {name=l80 lab=outp}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l81 lab=outn}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l82 lab=vcmi}
C {devices/lab_pin.sym} 1520 40 0 0 {name=l83 lab=bp1}
C {devices/lab_pin.sym} 1680 -60 0 1 {name=l84 lab=vctl}
C {devices/lab_pin.sym} 1680 -40 0 1 {name=l85 lab=p1o}
C {devices/lab_pin.sym} 1680 -20 0 1 {name=l86 lab=p1bo}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l87 lab=p2o}
C {devices/lab_pin.sym} 1680 20 0 1 {name=l88 lab=p2bo}
C {devices/lab_pin.sym} 1680 40 0 1 {name=l89 lab=hold}


C {bias_gen.sym} 1200 450 0 0 {name=XBIAS}
C {devices/lab_pin.sym} 1120 390 0 0 {name=l92 lab=avdd}
C {devices/lab_pin.sym} 1120 410 0 0 {name=l93 lab=avss}
N 160 420 1000 420 {}
N 1000 420 1000 430 {}
N 1000 430 1120 430 {}
N 160 460 1000 460 {}
N 1000 460 1000 450 {}
N 1000 450 1120 450 {}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l94 lab=byp}
C {devices/lab_pin.sym} 1120 490 0 0 {name=l95 lab=bp1}
C {devices/lab_pin.sym} 1120 510 0 0 {name=l96 lab=bp2}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l97 lab=bn1}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l98 lab=tailg}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l99 lab=sinkg}
N 1280 450 1940 450 {}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l100 lab=vcmi}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l101 lab=vsum}
