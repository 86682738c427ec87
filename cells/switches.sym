v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* switches.sym  symbol of the switch network and its logic
* ------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -260 60 -260 {}
L 4 60 -260 60 260 {}
L 4 60 260 -60 260 {}
L 4 -60 260 -60 -260 {}
L 4 -80 -240 -60 -240 {}
L 4 -80 -220 -60 -220 {}
L 4 -80 -200 -60 -200 {}
L 4 -80 -180 -60 -180 {}
L 4 -80 -160 -60 -160 {}
L 4 -80 -140 -60 -140 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 -80 120 -60 120 {}
L 4 -80 140 -60 140 {}
L 4 -80 160 -60 160 {}
L 4 -80 180 -60 180 {}
L 4 -80 200 -60 200 {}
L 4 -80 220 -60 220 {}
L 4 80 -240 60 -240 {}
L 4 80 -220 60 -220 {}
L 4 80 -200 60 -200 {}
L 4 80 -180 60 -180 {}
L 4 80 -160 60 -160 {}
L 4 80 -140 60 -140 {}
L 4 80 -120 60 -120 {}
L 4 80 -100 60 -100 {}
L 4 80 -80 60 -80 {}
L 4 80 -60 60 -60 {}
L 4 80 -40 60 -40 {}
L 4 80 -20 60 -20 {}
L 4 80 0 60 0 {}
L 4 80 20 60 20 {}
L 4 80 40 60 40 {}
L 4 80 60 60 60 {}
L 4 80 80 60 80 {}
L 4 80 100 60 100 {}
L 4 80 120 60 120 {}
L 4 80 140 60 140 {}
L 4 80 160 60 160 {}
L 4 80 180 60 180 {}
L 4 80 200 60 200 {}
L 4 80 220 60 220 {}
B 5 -82.5 -242.5 -77.5 -237.5 {name=avdd dir=inout}
B 5 -82.5 -222.5 -77.5 -217.5 {name=avss dir=inout}
B 5 -82.5 -202.5 -77.5 -197.5 {name=p1 dir=inout}
B 5 -82.5 -182.5 -77.5 -177.5 {name=p1d dir=inout}
B 5 -82.5 -162.5 -77.5 -157.5 {name=p2 dir=inout}
B 5 -82.5 -142.5 -77.5 -137.5 {name=p2d dir=inout}
B 5 -82.5 -122.5 -77.5 -117.5 {name=clk_en dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=hold dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=byp dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=gs1 dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=gs0 dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=sump dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=sumn dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=outp dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=outn dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=vcm dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=vsum dir=inout}
B 5 -82.5 137.5 -77.5 142.5 {name=bota_p dir=inout}
B 5 -82.5 157.5 -77.5 162.5 {name=botb_p dir=inout}
B 5 -82.5 177.5 -77.5 182.5 {name=botc_p dir=inout}
B 5 -82.5 197.5 -77.5 202.5 {name=botd_p dir=inout}
B 5 -82.5 217.5 -77.5 222.5 {name=bota_n dir=inout}
B 5 77.5 -242.5 82.5 -237.5 {name=botb_n dir=inout}
B 5 77.5 -222.5 82.5 -217.5 {name=botc_n dir=inout}
B 5 77.5 -202.5 82.5 -197.5 {name=botd_n dir=inout}
B 5 77.5 -182.5 82.5 -177.5 {name=kt1a dir=inout}
B 5 77.5 -162.5 82.5 -157.5 {name=kt1b dir=inout}
B 5 77.5 -142.5 82.5 -137.5 {name=kt2a dir=inout}
B 5 77.5 -122.5 82.5 -117.5 {name=kt2b dir=inout}
B 5 77.5 -102.5 82.5 -97.5 {name=kt4a dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=kt4b dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=kt8a dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=kt8b dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=ks1a dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=ks1b dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=ks2a dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=ks2b dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=ks4a dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=ks4b dir=inout}
B 5 77.5 97.5 82.5 102.5 {name=ks8a dir=inout}
B 5 77.5 117.5 82.5 122.5 {name=ks8b dir=inout}
B 5 77.5 137.5 82.5 142.5 {name=p1o dir=inout}
B 5 77.5 157.5 82.5 162.5 {name=p1bo dir=inout}
B 5 77.5 177.5 82.5 182.5 {name=p2o dir=inout}
B 5 77.5 197.5 82.5 202.5 {name=p2bo dir=inout}
B 5 77.5 217.5 82.5 222.5 {name=cx dir=inout}
T {avdd} -55 -246 0 0 0.2 0.2 {}
T {avss} -55 -226 0 0 0.2 0.2 {}
T {p1} -55 -206 0 0 0.2 0.2 {}
T {p1d} -55 -186 0 0 0.2 0.2 {}
T {p2} -55 -166 0 0 0.2 0.2 {}
T {p2d} -55 -146 0 0 0.2 0.2 {}
T {clk_en} -55 -126 0 0 0.2 0.2 {}
T {hold} -55 -106 0 0 0.2 0.2 {}
T {byp} -55 -86 0 0 0.2 0.2 {}
T {gs1} -55 -66 0 0 0.2 0.2 {}
T {gs0} -55 -46 0 0 0.2 0.2 {}
T {inp} -55 -26 0 0 0.2 0.2 {}
T {inn} -55 -6 0 0 0.2 0.2 {}
T {sump} -55 14 0 0 0.2 0.2 {}
T {sumn} -55 34 0 0 0.2 0.2 {}
T {outp} -55 54 0 0 0.2 0.2 {}
T {outn} -55 74 0 0 0.2 0.2 {}
T {vcm} -55 94 0 0 0.2 0.2 {}
T {vsum} -55 114 0 0 0.2 0.2 {}
T {bota_p} -55 134 0 0 0.2 0.2 {}
T {botb_p} -55 154 0 0 0.2 0.2 {}
T {botc_p} -55 174 0 0 0.2 0.2 {}
T {botd_p} -55 194 0 0 0.2 0.2 {}
T {bota_n} -55 214 0 0 0.2 0.2 {}
T {botb_n} 55 -246 0 1 0.2 0.2 {}
T {botc_n} 55 -226 0 1 0.2 0.2 {}
T {botd_n} 55 -206 0 1 0.2 0.2 {}
T {kt1a} 55 -186 0 1 0.2 0.2 {}
T {kt1b} 55 -166 0 1 0.2 0.2 {}
T {kt2a} 55 -146 0 1 0.2 0.2 {}
T {kt2b} 55 -126 0 1 0.2 0.2 {}
T {kt4a} 55 -106 0 1 0.2 0.2 {}
T {kt4b} 55 -86 0 1 0.2 0.2 {}
T {kt8a} 55 -66 0 1 0.2 0.2 {}
T {kt8b} 55 -46 0 1 0.2 0.2 {}
T {ks1a} 55 -26 0 1 0.2 0.2 {}
T {ks1b} 55 -6 0 1 0.2 0.2 {}
T {ks2a} 55 14 0 1 0.2 0.2 {}
T {ks2b} 55 34 0 1 0.2 0.2 {}
T {ks4a} 55 54 0 1 0.2 0.2 {}
T {ks4b} 55 74 0 1 0.2 0.2 {}
T {ks8a} 55 94 0 1 0.2 0.2 {}
T {ks8b} 55 114 0 1 0.2 0.2 {}
T {p1o} 55 134 0 1 0.2 0.2 {}
T {p1bo} 55 154 0 1 0.2 0.2 {}
T {p2o} 55 174 0 1 0.2 0.2 {}
T {p2bo} 55 194 0 1 0.2 0.2 {}
T {cx} 55 214 0 1 0.2 0.2 {}
T {@symname} 0 -290 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 265 0 0 0.2 0.2 {hcenter=true}
