* ------------------------------------------------------------------
* ota_core.cir  folded-cascode OTA with kicked tail and sinks
* ------------------------------------------------------------------
.subckt ota_core avdd avss inp inn outp outn bp1 vctl bp2 bn1 tailg sinkg kt1a kt1b kt2a kt2b kt4a kt4b kt8a kt8b ks1a ks1b ks2a ks2b ks4a ks4b ks8a ks8b cx

* input pair
XMIN1 fold1 inp tail avss sky130_fd_pr__nfet_01v8 L=0.5 W=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 ; W.L 80 um2 for flicker, weak inversion for gm/Id 21
XMIN2 fold2 inn tail avss sky130_fd_pr__nfet_01v8 L=0.5 W=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 ; matched to XMIN1

* tail
XMT tail tailg avss avss sky130_fd_pr__nfet_01v8 L=3 W=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 ; 16 units of the line reference, 160 uA so each input device has near 2 mS in amplify at slow_hot

* folding sources
XMS1A fold1 bp1 avdd avdd sky130_fd_pr__pfet_01v8 L=3 W=1040 nf=52 ad=150.8 as=156.6 pd=1055 ps=1096 ; fixed share, 26 units: with XMS1B 300 uA, 1.2 times the largest amplify tail (fast, gains 2 and 8)
XMS1B fold1 vctl avdd avdd sky130_fd_pr__pfet_01v8 L=3 W=160 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 ; CMFB share, 4 units matched to bp1 so hold leaves no imbalance
XMS2A fold2 bp1 avdd avdd sky130_fd_pr__pfet_01v8 L=3 W=1040 nf=52 ad=150.8 as=156.6 pd=1055 ps=1096 ; matched to XMS1A
XMS2B fold2 vctl avdd avdd sky130_fd_pr__pfet_01v8 L=3 W=160 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 ; matched to XMS1B

* PMOS cascodes
XMPC1 outn bp2 fold1 avdd sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 ; short L for the folding pole; 1 um/uA keeps Vds,sat near 0.15 V at 200 uA, slow_hot
XMPC2 outp bp2 fold2 avdd sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 ; matched to XMPC1

* NMOS cascodes
XMNC1 outn bn1 sink1 avss sky130_fd_pr__nfet_01v8 L=1 W=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 ; Vds,sat near 0.13 V at 220 uA, slow_hot, so the 0.41 V low output keeps 60 mV margin
XMNC2 outp bn1 sink2 avss sky130_fd_pr__nfet_01v8 L=1 W=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 ; matched to XMNC1

* sinks
XMK1 sink1 sinkg avss avss sky130_fd_pr__nfet_01v8 L=3 W=220 nf=22 ad=31.9 as=34.8 pd=226.4 ps=247 ; 22 units of 10 um at L 3 um: high Vds,sat lowers the sinks gm and their noise
XMK2 sink2 sinkg avss avss sky130_fd_pr__nfet_01v8 L=3 W=220 nf=22 ad=31.9 as=34.8 pd=226.4 ps=247 ; matched to XMK1

* output compensation
XCC1 avss outp sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 ; 1.5 pF at every gain sets the gain-1 crossover
XCC2 avss outn sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 ; matched to XCC1
XCX1 cxp outp sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 ; 2 pF more at gains 1 and 2 narrows the noise bandwidth
XCX2 cxn outn sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 ; matched to XCX1
XMCX1 cxp cx avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; grounds the extra capacitor at gains 1 and 2, 0.1 ns with it
XMCX2 cxn cx avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; matched to XMCX1

* tail kick, two halves per gain
XKT1A tailg ks1a avss sky130_fd_pr__cap_var_lvt W=6 L=1 VM=1 ; gain 1 raises the tail too: plate on the gain-1 driver that rises in amplify
XKT1B tailg ks1b avss sky130_fd_pr__cap_var_lvt W=6 L=1 VM=1 ; other half of XKT1A
XKT2A tailg kt2a avss sky130_fd_pr__cap_var_lvt W=16 L=1 VM=1 ; gain 2 raises the tail, kept small so the amplify tail stays under the sources / 1.2
XKT2B tailg kt2b avss sky130_fd_pr__cap_var_lvt W=16 L=1 VM=1 ; other half of XKT2A
XKT4A tailg kt4a avss sky130_fd_pr__cap_var_lvt W=12 L=1 VM=1 ; gain 4
XKT4B tailg kt4b avss sky130_fd_pr__cap_var_lvt W=12 L=1 VM=1 ; other half of XKT4A
XKT8A tailg kt8a avss sky130_fd_pr__cap_var_lvt W=18 L=1 VM=1 ; gain 8
XKT8B tailg kt8b avss sky130_fd_pr__cap_var_lvt W=18 L=1 VM=1 ; other half of XKT8A

* sink kick, opposite sense
XKS1A sinkg kt1a avss sky130_fd_pr__cap_var_lvt W=6 L=1 VM=1 ; lowers the sinks at gain 1: plate on the gain-1 driver that falls in amplify
XKS1B sinkg kt1b avss sky130_fd_pr__cap_var_lvt W=6 L=1 VM=1 ; other half of XKS1A
XKS2A sinkg ks2a avss sky130_fd_pr__cap_var_lvt W=12 L=1 VM=1 ; gain 2
XKS2B sinkg ks2b avss sky130_fd_pr__cap_var_lvt W=12 L=1 VM=1 ; other half of XKS2A
XKS4A sinkg ks4a avss sky130_fd_pr__cap_var_lvt W=12 L=1 VM=1 ; gain 4
XKS4B sinkg ks4b avss sky130_fd_pr__cap_var_lvt W=12 L=1 VM=1 ; other half of XKS4A
XKS8A sinkg ks8a avss sky130_fd_pr__cap_var_lvt W=18 L=1 VM=1 ; gain 8
XKS8B sinkg ks8b avss sky130_fd_pr__cap_var_lvt W=18 L=1 VM=1 ; other half of XKS8A

* wire loads
C1 fold1 avss 30f ; folding node routing
C2 fold2 avss 30f ; folding node routing
C3 tail avss 20f ; tail routing
C4 outp avss 40f ; output routing to the pins
C5 outn avss 40f ; output routing to the pins
C6 cxp avss 20f ; bottom plate of XCX1 to substrate
C7 cxn avss 20f ; bottom plate of XCX2 to substrate
.ends
