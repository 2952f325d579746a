* cuarta_core: opamp-less bandgap core with merged load, gain node and VREF follower

* res_high_po unit segment, W 1.41 um L 45.5 um, about 10.8 kohm
* 1.41 um is the narrowest width the layout generator draws that still matches R3's pair to 0.1%
.subckt cuarta_core_segment a b vss
XR a b vss sky130_fd_pr__res_high_po_1p41 l=45.5
.ends

.subckt cuarta_core_string4 a b vss
X1 a n1 vss cuarta_core_segment
X2 n1 n2 vss cuarta_core_segment
X3 n2 n3 vss cuarta_core_segment
X4 n3 b vss cuarta_core_segment
.ends

.subckt cuarta_core_string16 a b vss
X1 a n1 vss cuarta_core_string4
X2 n1 n2 vss cuarta_core_string4
X3 n2 n3 vss cuarta_core_string4
X4 n3 b vss cuarta_core_string4
.ends

* filter segment, W 0.35 um L 100 um, about 100 kohm
.subckt cuarta_core_filter a b vss
XR a b vss sky130_fd_pr__res_high_po_0p35 l=100
.ends

* mirror unit under a cascode on vpc, carries I/2
* The cascode is short and narrow, because the gates of twenty of them load vpc, which the start-up
* waits for.
.subckt cuarta_core_mirror d g gc s
XA m g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC d gc m s sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* tap copy, carries s*I = I/4
* Only the x and y copies set I's spread, so each gets 288 um2 (about 0.45% between the two).
* Three L 16 in series, because the kit's models stop at L 20.
.subckt cuarta_core_tap d g gc s
XA1 m1 g s s sky130_fd_pr__pfet_01v8_lvt w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XA2 m2 g m1 s sky130_fd_pr__pfet_01v8_lvt w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XA3 m g m2 s sky130_fd_pr__pfet_01v8_lvt w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC d gc m s sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* the mirror unit as a self-cascode pair, for branches that must conduct before vpc exists
.subckt cuarta_core_selfcascode d g s
XA m g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB d g m s sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

.subckt cuarta_core VDD VSS VREF vp vpc vpf g gate vn vc vsk

* branch a: two units into Q1
XPA1 a vp vpc VDD cuarta_core_mirror
XPA2 a vp vpc VDD cuarta_core_mirror
XQ1 VSS VSS a sky130_fd_pr__pnp_05v5_W3p40L3p40

* branch b: two units into R1 (6 segments) and Q2 (eight units)
XPB1 b vp vpc VDD cuarta_core_mirror
XPB2 b vp vpc VDD cuarta_core_mirror
XR1A b r1m VSS cuarta_core_string4
XR1B r1m r1n VSS cuarta_core_segment
XR1C r1n e2 VSS cuarta_core_segment
XQ2A VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* string a: R2 (65 segments) to x, R3 (21 segments) to ground
XR2A1 a a1 VSS cuarta_core_string16
XR2A2 a1 a2 VSS cuarta_core_string16
XR2A3 a2 a3 VSS cuarta_core_string16
XR2A4 a3 a4 VSS cuarta_core_string16
XR2A5 a4 x VSS cuarta_core_segment
XR3A1 x a5 VSS cuarta_core_string16
XR3A2 a5 a6 VSS cuarta_core_string4
XR3A3 a6 VSS VSS cuarta_core_segment

* string b, the same
XR2B1 b b1 VSS cuarta_core_string16
XR2B2 b1 b2 VSS cuarta_core_string16
XR2B3 b2 b3 VSS cuarta_core_string16
XR2B4 b3 b4 VSS cuarta_core_string16
XR2B5 b4 y VSS cuarta_core_segment
XR3B1 y b5 VSS cuarta_core_string16
XR3B2 b5 b6 VSS cuarta_core_string4
XR3B3 b6 VSS VSS cuarta_core_segment

* tap comparison: the x copy through MN1 (diode through its cascode) sets vn,
* MN2 on vn draws from y, and g takes the difference against the y copy
* MN1 and MN2 at 300 um2 each keep their offset near 0.27 mV (about 1% of I).
* The copies' gates sit behind a 300 kohm filter, so that their increments arrive with part of the
* PNPs' own lag (about 1 us of transit time). Without it the y copy reaches g before the taps move and the
* return ratio flattens near 2 from 40 to 160 kHz. A longer filter (1 Mohm) was cleaner in AC but its own
* 4 us then showed in every wake-up. The start-up shorts the filter while it pulls.
XRF1 vp f1 VSS cuarta_core_filter
XRF2 f1 f2 VSS cuarta_core_filter
XRF3 f2 vpf VSS cuarta_core_filter
XPX vn vpf vpc VDD cuarta_core_tap
XMC1 vn vc d1 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN1 d1 vn x VSS sky130_fd_pr__nfet_01v8 w=40 l=7.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPY g vpf vpc VDD cuarta_core_tap
XMC2 g vc d2 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 d2 vn y VSS sky130_fd_pr__nfet_01v8 w=40 l=7.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* compensation: g is the loop's one high-impedance node, so its capacitor sets the crossover
* Its other plate is VDD, so that g and the gain device's source move together with supply ripple.
XCC g VDD sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* gain stage: g up turns MG down, the NMOS mirror takes less from MPD and vp rises
XMG gm gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNG gm gm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO1 vp gm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO2 vp gm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vp's diode, four units (2I): its gm against vp's gate area is the loop's second pole
XPD1 vp vp vpc VDD cuarta_core_mirror
XPD2 vp vp vpc VDD cuarta_core_mirror
XPD3 vp vp vpc VDD cuarta_core_mirror
XPD4 vp vp vpc VDD cuarta_core_mirror

* VREF readout: follower MN3 (I/2, MN1's current density) holds xr at x,
* m*I = 3.5I (seven units) through R4 (12 segments), which puts G where VREF's TC is flattest
XMC3 VDD vc d3 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN3 d3 vn xr VSS sky130_fd_pr__nfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
XPR1 VREF vp vpc VDD cuarta_core_mirror
XPR2 VREF vp vpc VDD cuarta_core_mirror
XPR3 VREF vp vpc VDD cuarta_core_mirror
XPR4 VREF vp vpc VDD cuarta_core_mirror
XPR5 VREF vp vpc VDD cuarta_core_mirror
XPR6 VREF vp vpc VDD cuarta_core_mirror
XPR7 VREF vp vpc VDD cuarta_core_mirror
XR4A VREF r4a VSS cuarta_core_string4
XR4B r4a r4b VSS cuarta_core_string4
XR4C r4b xr VSS cuarta_core_string4

* cascode bias: vc is one cascode VGS above an lvt diode, so MN1 to MN3 keep about 0.45 V
XPC vc vp vpc VDD cuarta_core_mirror
XNCB vc vc vcl VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNCL vcl vcl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate vpc: a weak PMOS diode fed from the sink mirror, so it tracks VDD
* PS and the vpc branch stay uncascoded, so they conduct first when the start-up pulls vp down
XNPC vpc vsk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPPC vpc vpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink for m*I plus MN3's I/2, eight units against one
* Small units, because their gate line vsk must be up before vpc can come down at wake-up.
XPS vsk vp VDD cuarta_core_selfcascode
XNSR vsk vsk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS1 xr vsk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2 xr vsk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS3 xr vsk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS4 xr vsk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS5 xr vsk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS6 xr vsk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS7 xr vsk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS8 xr vsk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
