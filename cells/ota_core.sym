v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ota_core.sym  folded-cascode OTA core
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
L 4 -60 -160 60 -160 {}
L 4 60 -160 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -160 {}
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
B 5 -82.5 -142.5 -77.5 -137.5 {name=avdd dir=inout}
B 5 -82.5 -122.5 -77.5 -117.5 {name=avss dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=inp dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=inn dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=outp dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=outn dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=bp1 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=vctl dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=bp2 dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=bn1 dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=tailg dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=sinkg dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=kt1a dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=kt1b dir=inout}
B 5 -82.5 137.5 -77.5 142.5 {name=kt2a dir=inout}
B 5 77.5 -142.5 82.5 -137.5 {name=kt2b dir=inout}
B 5 77.5 -122.5 82.5 -117.5 {name=kt4a dir=inout}
B 5 77.5 -102.5 82.5 -97.5 {name=kt4b dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=kt8a dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=kt8b dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=ks1a dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=ks1b dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=ks2a dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=ks2b dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=ks4a dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=ks4b dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=ks8a dir=inout}
B 5 77.5 97.5 82.5 102.5 {name=ks8b dir=inout}
B 5 77.5 117.5 82.5 122.5 {name=cx dir=inout}
T {avdd} -55 -146 0 0 0.2 0.2 {}
T {avss} -55 -126 0 0 0.2 0.2 {}
T {inp} -55 -106 0 0 0.2 0.2 {}
T {inn} -55 -86 0 0 0.2 0.2 {}
T {outp} -55 -66 0 0 0.2 0.2 {}
T {outn} -55 -46 0 0 0.2 0.2 {}
T {bp1} -55 -26 0 0 0.2 0.2 {}
T {vctl} -55 -6 0 0 0.2 0.2 {}
T {bp2} -55 14 0 0 0.2 0.2 {}
T {bn1} -55 34 0 0 0.2 0.2 {}
T {tailg} -55 54 0 0 0.2 0.2 {}
T {sinkg} -55 74 0 0 0.2 0.2 {}
T {kt1a} -55 94 0 0 0.2 0.2 {}
T {kt1b} -55 114 0 0 0.2 0.2 {}
T {kt2a} -55 134 0 0 0.2 0.2 {}
T {kt2b} 55 -146 0 1 0.2 0.2 {}
T {kt4a} 55 -126 0 1 0.2 0.2 {}
T {kt4b} 55 -106 0 1 0.2 0.2 {}
T {kt8a} 55 -86 0 1 0.2 0.2 {}
T {kt8b} 55 -66 0 1 0.2 0.2 {}
T {ks1a} 55 -46 0 1 0.2 0.2 {}
T {ks1b} 55 -26 0 1 0.2 0.2 {}
T {ks2a} 55 -6 0 1 0.2 0.2 {}
T {ks2b} 55 14 0 1 0.2 0.2 {}
T {ks4a} 55 34 0 1 0.2 0.2 {}
T {ks4b} 55 54 0 1 0.2 0.2 {}
T {ks8a} 55 74 0 1 0.2 0.2 {}
T {ks8b} 55 94 0 1 0.2 0.2 {}
T {cx} 55 114 0 1 0.2 0.2 {}
T {@symname} 0 -190 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 165 0 0 0.2 0.2 {hcenter=true}
