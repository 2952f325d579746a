* cuarta_startup: level-sensitive start-up on the core's mirror line

* res_high_po unit segment, W 0.35 um L 100 um (about 101 kohm)
.subckt cuarta_startup_segment a b vss
XR a b vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends

.subckt cuarta_startup_string2 a b vss
X1 a n1 vss cuarta_startup_segment
X2 n1 b vss cuarta_startup_segment
.ends

.subckt cuarta_startup_string3 a b vss
X1 a n1 vss cuarta_startup_segment
X2 n1 n2 vss cuarta_startup_segment
X3 n2 b vss cuarta_startup_segment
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

* copy of the core's PMOS unit (cuarta_core_selfcascode, W 4 L 16 under W 16 L 2) at half its W/L, carries I/4
* When the unit changes, this copy and the sense copy must follow it.
* Its L 16 is two L 8 in series.
.subckt cuarta_startup_quarter d g s
XA1 m1 g s s sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2 m g m1 s sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB d g m s sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* the same unit at an eighth of its W/L, carries I/16
.subckt cuarta_startup_sixteenth d g s
XA1 m1 g s s sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2 m g m1 s sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB d g m s sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt cuarta_startup VDD VSS en vp vpc vpf g vn

* local enable inverse
XIEP enable_b en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIEN enable_b en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference branch: gate sits one VGS above the emitter of a pnp at I/4
* gate must reach its level before the sense copy can outrun M2. At I/16 with M2 at W 8 it took 1 to 2 us,
* sense won that race when warm, and the pull let go at a third of the working current (70 C).
XP1 gate vp VDD cuarta_startup_quarter
XM1 gate gate emitter VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQS VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40

* threshold branch: M2 at M1's current density and small, so sense rises once I*RS/4 passes VEB
* I/4 into about 2.6 Mohm, with M2 at L 1, keeps the comparison close behind vp. With I/8 into
* 5.4 Mohm and M2 at L 2 it lagged by about 0.5 us and let I reach 2 uA before the pull let go.
XP2A sensem vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2C sense vpc sensem VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 sense gate degen VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS1 degen rs1 VSS cuarta_startup_string16
XRS2 rs1 rs2 VSS cuarta_startup_string4
XRS3 rs2 rs3 VSS cuarta_startup_string4
XRS4 rs3 rs4 VSS cuarta_startup_segment
XRS5 rs4 hyst VSS cuarta_startup_segment

* hysteresis: RH (two segments) is shorted while the pull is on, so the re-arm level sits about 10%
* below the release level
XRH1 hyst rh1 VSS cuarta_startup_segment
XRH2 rh1 VSS VSS cuarta_startup_segment
XMH hyst pull VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense is held low in power-down, so the cell pulls as soon as en rises
XMSD sense enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* decision inverter, long L to bound its crowbar current near the trip
XIDP pull sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIDN pull sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-down on vpc, three L 12 in series limit it to about 1.6 uA (1.1 at ss, 2 at ff)
* The sense copy is cascoded on vpc, so the cell releases only once the core's cascodes conduct.
* Pulling vpc low while engaged turns them on within a microsecond of EN.
XMPD1 vpc pullbuf pm1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD2 pm1 pullbuf pm2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD3 pm2 pullbuf mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEN mid en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain node: while the pull is on, g is tied to a replica of the core's MG carrying the pull's
* current, so g leaves power-down (at VDD) for its working level and the loop starts from there
XMGR grep grep VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSGN g pull grep VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGP g pull_b grep VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIPP pull_b pull VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIPN pull_b pull VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pullbuf drives the gates of both L 12 chains (30 um2), which the long-L decision inverter alone
* brought down in about a microsecond; with the buffer the release edge is crisp and the core's state at
* release varies less from one supply to the next
XIBP pullbuf pull_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIBN pullbuf pull_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGD1 grep pullbuf gm1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGD2 gm1 pullbuf gm2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGD3 gm2 pullbuf gmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGEN gmid en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap copies' filter shorted while the pull is on
XSFP vpf pull_b vp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFN vpf pull vp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vn: brought up by a follower F from a replica of its working level, so that the pre-charge stops by
* itself where vn belongs at any supply. A current from VDD, as before, ran vn 85 mV past its level at
* 1.95 V and left it 60 mV short at 1.62 V (design failure notes).
* Replica: RD, an nfet_01v8 at about MN1's current density, stands on xt, the tap's share of a PNP's VEB
* (41 segments tapped at 10, as x is R3 / (R2 + R3) = 0.244 of its branch), and FD, F's twin, on RD.
* Both copies follow vp, so the level rises with I while the pull holds and is close to vn's level when
* the cell lets go.
XLS lsup pull_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLX ex vp lsup cuarta_startup_quarter
XQX VSS VSS ex sky130_fd_pr__pnp_05v5_W3p40L3p40
XLT1 ex t1 VSS cuarta_startup_string16
XLT2 t1 t2 VSS cuarta_startup_string4
XLT3 t2 t3 VSS cuarta_startup_string4
XLT4 t3 t4 VSS cuarta_startup_string4
XLT5 t4 xt VSS cuarta_startup_string3
XLB1 xt b1 VSS cuarta_startup_string4
XLB2 b1 b2 VSS cuarta_startup_string4
XLB3 b2 VSS VSS cuarta_startup_string2
* I/16 through FD and RD into xt: the 0.1 uA it adds to xt (about 760 kohm) is part of the level
XLR rt vp lsup cuarta_startup_sixteenth
XFD rt rt rn VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 4.5 sets the level: narrower put vn higher and over-drove the core at 1.95 V when cold, wider left
* vn short at 1.62 V when warm. L 1 keeps its gate small, so the level keeps up with I.
XRD rn rn xt VSS sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.31 as=1.31 pd=9.58 ps=9.58
* F's drain is switched from VDD on EN and on the pull
XVNE vne enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFS fdr pull_b vne VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF fdr rt vn VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
CWG gate VSS 5f
CWS sense VSS 5f
CWP pull VSS 5f
CWB pullbuf VSS 10f
CWD degen VSS 5f
CWH hyst VSS 10f
CWR grep VSS 5f
CWT rt VSS 5f
CWN rn VSS 5f
CWX xt VSS 10f
.ends
