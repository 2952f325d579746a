* cuarta_startup: start-up for the follower core, which forces the core to a VEB/R current until vn is locked and then lets go once

* res_high_po unit segment, W 0.35 um L 100 um (about 101 kohm)
.subckt cuarta_startup_segment a b vss
XR a b vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends

.subckt cuarta_startup_string4 a b vss
X1 a n1 vss cuarta_startup_segment
X2 n1 n2 vss cuarta_startup_segment
X3 n2 n3 vss cuarta_startup_segment
X4 n3 b vss cuarta_startup_segment
.ends

.subckt cuarta_startup_string16 a b vss
X1 a n1 vss cuarta_startup_string4
X2 n1 n2 vss cuarta_startup_string4
X3 n2 n3 vss cuarta_startup_string4
X4 n3 b vss cuarta_startup_string4
.ends

* copy of the core's PMOS unit (cuarta_core_selfcascode, W 4 L 16 under W 16 L 2) at an eighth of its W/L, carries I/16
* When the unit changes, the copies must follow it.
.subckt cuarta_startup_sixteenth d g s
XA1 m0 g s s sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2 m g m0 s sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB d g m s sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* logic gates, small and static, so they draw nothing once settled
.subckt cuarta_startup_inverter y a vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt cuarta_startup_nand2 y a b vdd vss
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA y a m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB m b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt cuarta_startup_nand3 y a b c vdd vss
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPC y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA y a m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNC m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt cuarta_startup_nor3 y a b c vdd vss
XPA m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPC y c m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* Schmitt inverter: its feedback pair gives it hysteresis, so a slow or resting input never leaves y between the rails
.subckt cuarta_startup_schmitt y a vdd vss
XP1 p a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 y a p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 p y vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1 y a n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 n a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN3 n y vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* the same at L 8, for the slow ramps of the timer and the delay, so its crowbar current stays near 1 uA
.subckt cuarta_startup_slow_schmitt y a vdd vss
XP1 p a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 y a p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 p y vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1 y a n vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 n a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN3 n y vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt cuarta_startup VDD VSS en vp vpc g vn d1l

* local enable inverse
XIEN enable_b en VDD VSS cuarta_startup_inverter

* pull reference: MP draws VEB/RP through the replica MGR, and MGR feeds the PNP branch that sets VEB
* (a self-biased loop of small devices, so it is up within a few hundred ns of EN)
* MP runs at M1R's current density, so the two VGS cancel.
XMGR grep grep VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR1 gate_r grep VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.15 as=0.15 pd=2.08 ps=2.08
XM1R gate_r gate_r emitter_r VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQR VSS VSS emitter_r sky130_fd_pr__pnp_05v5_W3p40L3p40
XMP grep gate_r degen_r VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRP1 degen_r rp1 VSS cuarta_startup_string4
XRP2 rp1 rp2 VSS cuarta_startup_segment
XMPS rp2 pull VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick: while the loop is at zero current, gate_r is low and XK pulls grep down; its inverter runs from pull
XKP kick gate_r pull VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN kick gate_r VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK grep kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* grep is held at VDD once the pull is off, or its copies would leak into vpc for tens of microseconds
XGU grep pull VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* g tied to the replica while the pull is on, so the core's MG carries MGR's current and the core runs at it
XSGN g pullbuf grep VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGP g pull_b grep VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vpc pulled down by a copy of the reference current, so the core's cascodes conduct at once
XPVC vcm grep VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNVC vcm vcm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNVP vpc vcm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level comparison on the core: sense rises once I*RS/4 passes VEB
XP1 gate vp VDD cuarta_startup_sixteenth
XM1 gate gate emitter VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQS VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XP2A sensem vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2C sense vpc sensem VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 sense gate degen VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS1 degen rs1 VSS cuarta_startup_string16
XRS2 rs1 rs2 VSS cuarta_startup_string4
XRS3 rs2 rs3 VSS cuarta_startup_string4
XRS4 rs3 rs4 VSS cuarta_startup_segment
XRS5 rs4 hyst VSS cuarta_startup_segment
* re-arm level: RH (ten segments) is shorted while the pull is on, so a released core re-arms the cell only
* below about 70% of the release level
XRH1 hyst rh1 VSS cuarta_startup_string4
XRH2 rh1 rh2 VSS cuarta_startup_string4
XRH3 rh2 rh3 VSS cuarta_startup_segment
XRH4 rh3 VSS VSS cuarta_startup_segment
XMH hyst pull VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD sense enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSS level_b sense VDD VSS cuarta_startup_slow_schmitt
XSI level level_b VDD VSS cuarta_startup_inverter

* vn boost from a 2I copy of vp, until the first lock
XBA bm vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVB vn boost_b bm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* lock detector: a replica of the follower MF (same gate, drain on VSS like MF's) carries I/8 at a quarter
* of MF's width, half of MF's current density once vn is locked, so its source vr sits about 23 mV below vn
* when locked and above vn while d1l is high; a differential pair compares the two
XLR VSS d1l vr vr sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLT1 ltm vp VDD cuarta_startup_sixteenth
XLT2 ltm vp VDD cuarta_startup_sixteenth
XLTS vr pull_b ltm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLB lbm vp VDD cuarta_startup_sixteenth
XLBS vb pull_b lbm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD vb vb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBD vb pull_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vr is grounded once the pull is off, or XMB conducts backwards from the tail into lk
XVRD vr pull_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT tail vb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA ca vn tail VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB lk vr tail VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA ca ca VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLM lk ca VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLU lk pull_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLK lock_b lk VDD VSS cuarta_startup_schmitt
XLKI lock lock_b VDD VSS cuarta_startup_inverter

* first lock: latched while the pull is on, ends the boost
XFA first lock_b first_bx VDD VSS cuarta_startup_nand2
XFB first_bx first pull VDD VSS cuarta_startup_nand2
XBB boost_b pull first_bx VDD VSS cuarta_startup_nand2

* settle delay: the lock must still hold about 0.5 us after the boost has ended
XDC1 dly grep VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDC2 dlc first_bx dly VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDCD dlc first_bx VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCD dlc VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XDS settled_b dlc VDD VSS cuarta_startup_slow_schmitt
XDI settled settled_b VDD VSS cuarta_startup_inverter

* timer: a copy of the reference current charges CT from EN, so the pull lets go after about 7 us in any case
XTC ct grep VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTD ct pull_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCT ct VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XTS timeout_b ct VDD VSS cuarta_startup_slow_schmitt

* release latch: pull and released are cross-coupled, so the cell lets go once per wake-up
* It lets go when the lock has held past the delay with I above the level, or on the timer. Only EN low, or
* I below the re-arm level while released, sets pull again.
XRN ready_b settled lock level VDD VSS cuarta_startup_nand3
XRS release ready_b timeout_b VDD VSS cuarta_startup_nand2
XRA rearm_b released level_b VDD VSS cuarta_startup_nand2
XRI rearm rearm_b VDD VSS cuarta_startup_inverter
XLP pull release released enable_b VDD VSS cuarta_startup_nor3
XLQ released pull rearm clear VDD VSS cuarta_startup_nor3
* clear is enable_b delayed by about 20 ns, so that pull has risen before released may: the two NOR gates
* would otherwise leave their common low state together at EN and ring
XCL1P clear_d enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCL1N clear_d enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCCL clear_d VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL2 clear clear_d VDD VSS cuarta_startup_schmitt
XPB pull_b pull VDD VSS cuarta_startup_inverter
XPBB pullbuf pull_b VDD VSS cuarta_startup_inverter

* estimated wire loads
CWG gate VSS 5f
CWS sense VSS 5f
CWP pull VSS 5f
CWB pullbuf VSS 10f
CWD degen VSS 5f
CWH hyst VSS 10f
CWR grep VSS 10f
CWL lk VSS 5f
CWV vr VSS 5f
.ends
