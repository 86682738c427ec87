v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* cap_array.sym  symbol of the sampling capacitor array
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
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 80 -60 60 -60 {}
L 4 80 -40 60 -40 {}
L 4 80 -20 60 -20 {}
L 4 80 0 60 0 {}
L 4 80 20 60 20 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=avss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=sump dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sumn dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=bota_p dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=botb_p dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=botc_p dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=botd_p dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=bota_n dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=botb_n dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=botc_n dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=botd_n dir=inout}
T {avss} -55 -66 0 0 0.2 0.2 {}
T {sump} -55 -46 0 0 0.2 0.2 {}
T {sumn} -55 -26 0 0 0.2 0.2 {}
T {bota_p} -55 -6 0 0 0.2 0.2 {}
T {botb_p} -55 14 0 0 0.2 0.2 {}
T {botc_p} -55 34 0 0 0.2 0.2 {}
T {botd_p} 55 -66 0 1 0.2 0.2 {}
T {bota_n} 55 -46 0 1 0.2 0.2 {}
T {botb_n} 55 -26 0 1 0.2 0.2 {}
T {botc_n} 55 -6 0 1 0.2 0.2 {}
T {botd_n} 55 14 0 1 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
