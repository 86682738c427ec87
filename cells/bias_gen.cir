* ------------------------------------------------------------------
* bias_gen.cir  wide-swing cascode bias, references, kicked lines
* ------------------------------------------------------------------
.subckt bias_gen avdd avss iref en byp bp1 bp2 bn1 tailg sinkg vcm vcmi vsum

* enable and bypass inverters
XMEI1 enb en avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic inverter
XMEI2 enb en avdd avdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; logic inverter
XMBI1 bypb byp avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic inverter
XMBI2 bypb byp avdd avdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; logic inverter

* reference input
XMSH iref enb avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shunts iref to avss in power-down
XMSW iref en nd avss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series switch, 20 mV drop at 10 uA

* NMOS reference
XMR nd nd avss avss sky130_fd_pr__nfet_01v8 L=3 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; unit of the tail and sinks, needs only iref so the bias always starts

* NMOS copies for the PMOS branches
XMN1 bp1 nd avss avss sky130_fd_pr__nfet_01v8 L=3 W=112 nf=8 ad=16.24 as=20.3 pd=114.3 ps=142.9 ; 80 uA into the PMOS reference: bp1 and vctl, 38 pF, within 0.1 mV when byp opens, so the lines open on their final level
XMN2 bp2 nd avss avss sky130_fd_pr__nfet_01v8 L=3 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; 10 uA into the bp2 diode

* PMOS reference, low-voltage cascode
XMPR px bp1 avdd avdd sky130_fd_pr__pfet_01v8 L=3 W=320 nf=16 ad=46.4 as=52.2 pd=324.6 ps=365.2 ; eight units of the folding sources, their current density
XMPRC bp1 bp2 px avdd sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; same density as the PMOS cascodes

* cascode gate references
XMPB bp2 bp2 avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; weak diode: sources at Vds,sat + 45 mV at slow_hot
XMPN nb bp1 avdd avdd sky130_fd_pr__pfet_01v8 L=3 W=120 nf=6 ad=17.4 as=23.2 pd=121.7 ps=162.3 ; 30 uA brings bn1 up with bp1, so the sinks can take the current of the sources in hold
XMPNC bn1 bp2 nb avdd sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; cascode of the bn1 branch, density of the PMOS cascodes
XMNB bn1 bn1 avss avss sky130_fd_pr__nfet_01v8 L=4 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; weak diode: sinks at Vds,sat + 45 mV at slow_hot

* wake one-shot, about 0.3 us after en rises
XRDLY en dly avss sky130_fd_pr__res_high_po_0p35 L=450 mult=1 ; 450 kOhm with 1 pF, the boost runs until bp1 is near its level
XCDLY avss dly sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 ; 1 pF, inverter trips at 0.7 RC
XMDR dly enb avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties the delay in power-down
XMDI1 dlyb dly avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic inverter
XMDI2 dlyb dly avdd avdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; logic inverter
XMDN1 boostb en bs1 avss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost while en is high and the delay has not run out
XMDN2 bs1 dlyb avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic nand
XMDN3 boostb en avdd avdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic nand
XMDN4 boostb dlyb avdd avdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic nand
XMDI3 boost boostb avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic inverter
XMDI4 boost boostb avdd avdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; logic inverter

* wake boost
XMBS1 bp1 boost nb1 avss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; series switch of the bp1 boost
XMB1 nb1 nd avss avss sky130_fd_pr__nfet_01v8 L=1 W=70 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32 ; about 150 uA slews bp1 and vctl, 38 pF, in 0.3 us
XMPB1 pb1 bp1 avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5 ; boost diode at the density of the sources
XMPBS1 pb1 boostb bp1 avdd sky130_fd_pr__pfet_01v8 L=0.25 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; series switch of the boost diode

* line source, eight units
XMPL nlp bp1 avdd avdd sky130_fd_pr__pfet_01v8 L=3 W=320 nf=8 ad=46.4 as=58 pd=322.3 ps=402.9 ; 80 uA charges both lines, 14 pF, in 0.15 us
XMPLC nl bp2 nlp avdd sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; cascode at the density of the PMOS cascodes
XMNLC nl bn1 nlx avss sky130_fd_pr__nfet_01v8 L=1 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 ; low-voltage cascode at the density of the output cascodes
XMNL nlx nl avss avss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; eight units of 10 um, the density of the tail and sinks

* kicked lines
XRT1 nl rt1 avss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 ; tail line, five segments
XRT2 rt1 rt2 avss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 ; tail line
XRT3 rt2 rt3 avss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 ; tail line
XRT4 rt3 rt4 avss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 ; tail line
XRT5 rt4 tailg avss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 ; 1 MOhm with 2.5 pF of line gives 1.1 us at fast
XRS1 nl rs1 avss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 ; sink line, two segments
XRS2 rs1 sinkg avss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 ; 0.4 MOhm with 6 pF of line

* bypass gates
XMTB1 nl byp tailg avss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shorts the tail line while waking
XMTB2 nl bypb tailg avdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shorts the tail line while waking
XMSB1 nl byp sinkg avss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shorts the sink line while waking
XMSB2 nl bypb sinkg avdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shorts the sink line while waking

* power-down pulls
XMP1 nd enb avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirrors off
XMP2 tailg enb avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail off without waiting for the line
XMP3 sinkg enb avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sinks off
XMP4 bn1 enb avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascodes off
XMP5 bp1 en avdd avdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sources off
XMP6 bp2 en avdd avdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PMOS cascodes off

* common-mode divider, 12 equal units
XMDT dtop enb avdd avdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; series switch, 10 Ohm against 30 kOhm
XRD1 dtop d1 avss sky130_fd_pr__res_high_po_1p41 L=11 mult=1 ; 2.5 kOhm unit, wide for matching
XRD2 d1 d2 avss sky130_fd_pr__res_high_po_1p41 L=11 mult=1 ; unit
XRD3 d2 d3 avss sky130_fd_pr__res_high_po_1p41 L=11 mult=1 ; unit
XRD4 d3 d4 avss sky130_fd_pr__res_high_po_1p41 L=11 mult=1 ; unit
XRD5 d4 vsum avss sky130_fd_pr__res_high_po_1p41 L=11 mult=1 ; vsum is 7/12 of avdd
XRD6 vsum vcmi avss sky130_fd_pr__res_high_po_1p41 L=11 mult=1 ; vcmi is 1/2 of avdd
XRD7 vcmi d7 avss sky130_fd_pr__res_high_po_1p41 L=11 mult=1 ; unit
XRD8 d7 d8 avss sky130_fd_pr__res_high_po_1p41 L=11 mult=1 ; unit
XRD9 d8 d9 avss sky130_fd_pr__res_high_po_1p41 L=11 mult=1 ; unit
XRD10 d9 d10 avss sky130_fd_pr__res_high_po_1p41 L=11 mult=1 ; unit
XRD11 d10 d11 avss sky130_fd_pr__res_high_po_1p41 L=11 mult=1 ; unit
XRD12 d11 dbot avss sky130_fd_pr__res_high_po_1p41 L=11 mult=1 ; unit
XMDB dbot en avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; series switch

* vcm keep-alive, on in power-down too
XRK1 avdd rk1 avss sky130_fd_pr__res_high_po_0p35 L=1000 mult=1 ; 6 MOhm string holds vcm at avdd/2 in power-down, 0.4 uA at ff 1.98 V
XRK2 rk1 rk2 avss sky130_fd_pr__res_high_po_0p35 L=1000 mult=1 ; keep-alive string
XRK3 rk2 vcm avss sky130_fd_pr__res_high_po_0p35 L=1000 mult=1 ; keep-alive string
XRK4 vcm rk4 avss sky130_fd_pr__res_high_po_0p35 L=1000 mult=1 ; keep-alive string
XRK5 rk4 rk5 avss sky130_fd_pr__res_high_po_0p35 L=1000 mult=1 ; keep-alive string
XRK6 rk5 avss avss sky130_fd_pr__res_high_po_0p35 L=1000 mult=1 ; keep-alive string

* pin gate, open while byp is closed
XMVN vcm bypb vcmi avss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; while the bias wakes, the CMFB preset pulls vcmi and must not move the pin
XMVP vcm byp vcmi avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt passes mid-rail at slow

* divider decoupling
XCV1 avss vcmi sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 ; 1 pF holds vcmi through the CMFB charge
XCV2 avss vsum sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 ; 1 pF holds vsum through the reset charge

* wire loads
C1 nd avss 20f ; reference routing
C2 tailg avss 50f ; tail line routing to the OTA
C3 sinkg avss 50f ; sink line routing to the OTA
C4 vcmi avss 50f ; vcmi routing to the CMFB
C6 vcm avss 30f ; vcm routing to the pin
C5 vsum avss 30f ; vsum routing to the switches
.ends
