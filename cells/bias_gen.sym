v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* bias_gen.sym  bias lines, references and kicked lines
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
L 4 -80 60 -60 60 {}
L 4 80 -60 60 -60 {}
L 4 80 -40 60 -40 {}
L 4 80 -20 60 -20 {}
L 4 80 0 60 0 {}
L 4 80 20 60 20 {}
L 4 80 40 60 40 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=avdd dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=avss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=iref dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=byp dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=bp1 dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=bp2 dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=bn1 dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=tailg dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=sinkg dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vcm dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vcmi dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=vsum dir=inout}
T {avdd} -55 -66 0 0 0.2 0.2 {}
T {avss} -55 -46 0 0 0.2 0.2 {}
T {iref} -55 -26 0 0 0.2 0.2 {}
T {en} -55 -6 0 0 0.2 0.2 {}
T {byp} -55 14 0 0 0.2 0.2 {}
T {bp1} -55 34 0 0 0.2 0.2 {}
T {bp2} -55 54 0 0 0.2 0.2 {}
T {bn1} 55 -66 0 1 0.2 0.2 {}
T {tailg} 55 -46 0 1 0.2 0.2 {}
T {sinkg} 55 -26 0 1 0.2 0.2 {}
T {vcm} 55 -6 0 1 0.2 0.2 {}
T {vcmi} 55 14 0 1 0.2 0.2 {}
T {vsum} 55 34 0 1 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
