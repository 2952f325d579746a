Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures come from ngspice runs
of the schematic, named in each entry.

Mirror PMOS out of headroom
---------------------------

The first mirror unit was a plain ``pfet_01v8``. A diode-connected one needed 1.0 to 1.2 V of VSG at
0.65 uA at ss and 0 C (operating point, ss models, by hand), which left nothing for the 0.72 V of node a at
1.62 V. The cause is the high threshold of the long-channel 1.8 V PMOS. The units are now
``pfet_01v8_lvt``, which need 0.82 V (tt) to 0.93 V (ss, 0 C) as a self-cascode pair.

Supply rejection through MN2's drain and the x copy
---------------------------------------------------

With MN1 and MN2 as plain self-cascode pairs, VREF's rejection at 1 kHz was 22 to 25 dB (AC on VDD from a
nodeset operating point of the core alone, tt, ss and ff, by hand). MN2's drain sits on vp, which follows
VDD one to one, while MN1's drain sits on vn. The NMOS pair's early voltage of about 30 V turned the
ripple into a tap offset of about 1.1 mV/V. Each of MN1 to MN3 now sits under an NMOS cascode whose gate
vc is one cascode VGS above an lvt diode, so both drains rest near 0.45 to 0.5 V. The same run then gave
33 to 35 dB.

The rest came from the x copy against MP_y. The copy's drain follows vn while MP_y is a diode, and the
self-cascode pair's early voltage is about 400 V at tt and 380 V at ss (a DC sweep of one copy). A third
stacked device raised it to about 750 V and the rejection only to 37 to 39 dB, so the plan's 500 V is not
enough here. Every copy whose drain moves with the supply now sits under a PMOS cascode on vpc, a weak
diode fed from the sink mirror, which keeps 0.34 V (ss) to 0.44 V (ff) across the self-cascode pair. The
core alone then gave 45 to 47 dB in the same run. The sink reference and the vpc branch stay uncascoded so
that they conduct first when the start-up pulls vp down.

VREF temperature coefficient of the first ratios
------------------------------------------------

The first resistor strings (R1 5, R2 57, R3 17, R4 21 units of W 1 L 40) followed the plan's hand values
and gave 89 to 94 ppm/C on VREF and 84 to 91 ppm/C on I (DC temperature sweep of the core alone, tt, ss
and ff, by hand). The hand values assume no curvature and no head resistance, and VREF rose with
temperature. R3/R1 sets VREF's PTAT subtraction, so it was raised from 3.4 to 3.67. The strings are now R1
6, R2 64, R3 22 and R4 25 units of W 1 L 32, which gave 9 to 13 ppm/C on VREF and 49 to 56 ppm/C on I in
the same sweep, with I at 1.39 uA (tt). With the PMOS cascodes added later, the same sweep gives 20
to 27 ppm/C on VREF and 28 to 43 ppm/C on I.

EN shorted to the buffered enable
---------------------------------

The first macro named its buffered enable ``en`` beside the pin ``EN``. ngspice folds node names to lower
case, so the two were one net and the fixture's buffer fought the power-down block's inverter, leaving EN
at 0.57 V and the core off. The nets are now ``en_buf`` and ``enb_buf``.

Slow settling of the core loop
------------------------------

The first whole-macro wake-up at tt (``wake`` through ``signoff sim``, schematic) overshot to VREF = 1.23 V
and reached 1% of its final value only after about 70 us. The core loop is regenerative at DC: the
return ratio at the vpd/vp break is -0.86 (AC from a nodeset operating point of the core alone, tt, by
hand), so the closed loop is about seven times slower than the open loop. Its slow pole sits near 11 kHz
with the first unit (a self-cascode pair with 272 um2 of gate on vp) and MN1 to MN3 at 300 um2. Three
attempts were made and recorded, each on the core alone (closed-loop bandwidth from a current into vp
to x, AC, tt). A single long PMOS under its cascode, W 4 L 16, took the closed loop from 11 to 14 kHz.
MN1 to MN3 at 80 um2 took it to 20 kHz (W 2 L 16 and 20 um2 gave 28 kHz but cost 8 dB of PSRR at ss and
four times the offset). A capacitor from y to VSS sped the loop up to 31 kHz at 3 pF and made it ring
at 5 pF, so none was added. The regenerative gain itself is close to 1 - 2 R1/R2, which the temperature
conditions fix, and the start-up cannot release closer to the working current than the lowest working
current at ss allows. The start-up now lets go 1.4 to 2.5 us after EN and the core climbs the rest with a
time constant of about 11 us, so wake_vref and wake_iref stay open.

Bench faults met while bringing the benches up
----------------------------------------------

ngspice's ``reset`` reloads the circuit, so a temperature set or a source altered before it is lost.
The first ``vtc`` set the temperature before ``reset`` and printed 0 ppm/C from eight runs at the
corner's temperature, and the first ``start`` altered EN and VDD before ``reset``, so its toggle, ramp
and step cases ran the plain fixture. Both now set and alter after ``reset``, and ``vtc`` runs show the
eight temperatures in their logs. The first trim search stepped its codes from 40 us, while the core
was still settling, and read a first step of 2.16% at ss where the array gives 1.79%. The sweep now
waits 150 us. A wrdata file named ``wake_$range.txt`` failed because ngspice read ``range.txt`` as the
variable's name.

A doublet in the gain loop from the PNPs' transit time
------------------------------------------------------

With gain at g (MN2's drain against the y copy, MG and an NMOS mirror into MPD, 1 pF at g), the return ratio
at the g/gate break had the right sign and a DC value near 2000 at tt, but its magnitude went flat at about
2 from 40 to 160 kHz before it crossed 1 at 316 kHz (Tian's two injections on the macro with EN held, tt,
by hand in a scratch deck). The closed loop then kept a slow pole near 30 kHz, and after every start-up the
core climbed its last 30% with a time constant of 5 to 8 us. Holding g and driving MG's gate with a source
showed the cause: the taps x and y lag vp by 15 to 25 degrees near 80 kHz, and the lag stayed with ideal
resistors and with short mirror units, so it is the PNPs' own transit time (about 1 us) at nodes a and b.
The y copy's increment reaches g at once, so above that pole the tap comparison lost its DC cancellation.
The fix is a poly filter on the gate line of the x and y copies only, which delays their increments by
about as much. With 1 Mohm (ten W 0.35 um L 100 um segments) the same run gave a clean single-pole
response, 126 kHz crossover and 89 degrees of margin at tt. In the wake-up, though, the filter's own time
constant against the copies' gate area (3 to 5 us) showed as a slow tail, so the filter is now three
segments (300 kohm, 210 kHz and 72 degrees at tt) and the start-up shorts it while it pulls.

Start-up on a loop with a gain node
-----------------------------------

The first cut's start-up pulled vp down and let go once its copy of I passed the release level. With a gain
node in the loop this failed in three ways, each seen in wake transients of the macro at tt, 1.8 V and the
4 uA range (scratch deck, by hand):

1. The sense copy was uncascoded, so it released while vpc, the cascode gate of twenty units, was still
   near VDD and the core's branches carried nothing. The core then overshot and the start-up re-armed. The
   sense copy is now cascoded on vpc, the cascodes are W 8 L 1 instead of W 16 L 2 (a quarter of the gate
   area on vpc), the sink units are smaller so vsk comes up first, and the start-up's pull now acts on vpc,
   which turns every cascode on within a microsecond.
2. g sat at VDD from power-down, so MG was off and nothing pulled vp once the start-up let go. g is now tied
   to a replica of MG while the pull is on (DR14), and power-down parks it at VDD.
3. vn charged from the x copy alone, about 6 to 9 pF from 0.36 uA, which took 10 us and more. While vn was
   low, MN2 drew too little and g ran up. A limited current now brings vn up while the pull is on.

Three further attempts at a clean release were tried and dropped, each in the same scratch deck: a delayed
release of g (g held for 1 to 2.5 us after the pull let go) with four replicas of MG, a weaker vn
pre-charge, and a follower from vc as the pre-charge. Each left vn off its working level at the release,
which MN2 integrates onto g, and each gave a longer wake (18 to 38 us) than the simple version kept here
(13.5 us for VREF and 9.8 us for IREF at tt, 1.8 V, 4 uA range).

VREF's TC after the loop change
-------------------------------

The resistor ratios of the first cut (R4 23 segments with m = 2) carried over as R4 12 segments with m = 4,
which gave 75.4 ppm/C on the core alone at tt (``vtc_core``, schematic). The follower, sink and copies had
all changed, so G came out about 0.5 high. Seven VREF copies (m = 3.5) with R4 at 12 segments gave 18.7, 34.2
and 39.2 ppm/C at tt, ss and ff (``vtc_core`` on the schematic core, by hand), with VREF near 0.916 V. R4 at 10
segments gave 14.5 ppm/C at tt but VREF at 0.89 V, closer to the 0.8 V edge over mismatch.

Slow end of the wake-up
-----------------------

The wake-up figures of this entry were read with the wake bench's old 50 ns step and ngspice's default
tolerance, which put some of them several microseconds low (The wake bench's step, below).

After the changes above the last few percent of the core current still settle with a time constant of
4 to 8 us, and a kick into vp shows a 15% tail with that time constant even in small signal (``stab`` at tt
and at the crossings). Three more attempts were tried and dropped, each in scratch decks of the macro at tt,
ff and ss: 3 pF more on vn (its closed-loop response looked cleaner, but the margin fell to 42 degrees and
the wake grew to 22 to 33 us), a booster of two or three core units on vn instead of the PMOS pre-charge
(18 to 23 us), and a 0.7 pF MIM at g (22.4 us at ff and 1.62 V against 21.4 us). The whole sign-off run of
commit 829d581 (extracted core) then gave 20.2 us for VREF at ss and 1.8 V, the one point over 20 us.

Cause. Node traces of that case (the wake deck of ``signoff sim signoff/cuarta.toml wake --corner ss --at
vdd=1.8`` with vp, vpc, g, vn, the taps and the branches saved, by hand) show every node of the core
decaying with one time constant, about 4.5 us, from 8 us on. It is the common mode of the tap comparison.
With the fast loop holding MN2's current equal to the y copy's, a rise of vn raises I until the x copy
feeds MN1 almost exactly what vn's higher VGS draws, so the only force that brings vn back is the
difference between how x and y move with I, which is small. The time constant is then about
C_vn (s + gm Ay) / (gm^2 (Ay - Ax)), with C_vn the gates of MN1 to MN3, gm MN1's, and Ax, Ay the slopes of
x and y against I: roughly ten times C_vn / gm. How far vn sits from its working level when the start-up
lets go therefore sets the wake time, and that distance moves with the supply: with attempt 6 below, VREF
at 8 us was 11% low at tt and 1.62 V and 18% high at 1.95 V, and 3% low at ss and 1.62 V against 43% high at
1.95 V.

Attempt 6, kept. The gates of the two L 12 chains of the start-up (vpc's pull-down and the MG replica's
current, 30 um2 of gate) now hang on a buffer of the pull rather than on the long-L decision inverter. At
ss and 1.8 V the pull then falls about 70 ns earlier and vn sits about 15 mV lower when it does (5 ns
steps, by hand); the rest of the release is unchanged. The VREF wake-up is met at every corner and supply
of the sign-off (``signoff sim signoff/cuarta.toml wake --corner tt`` and the same at ss and ff with
``--at vdd=1.62,1.8,1.95``, extracted core, commit fcb9edd): 19.0, 5.6 and 16.8 us at tt, 7.9, 19.3 and
19.0 us at ss, 17.7, 5.0 and 13.6 us at ff, for 1.62, 1.8 and 1.95 V. The margin is small, and the change
does not touch the slow mode itself: at the crossing ff, 70 C, 1.62 V with high resistors the VREF wake-up
went from 22.7 to 24.1 us (``doc/crossings.rst``).

Variants dropped, each run at the nine corner and supply points in the same way: without the buffer, the
MG replica at twice its width (26.6 us at ss and 1.62 V) and the two chains and the vn pre-charge given a
gate drive held to 1.62 V by an ideal source (19.4 us at tt and 1.62 V, no better); with the buffer, the MG
replica at half its width (25.7 us at ff and 1.8 V) and the trim block's feed copy at four times its area
(19.8 us at ss and 1.8 V).

The fix that reaches the cause is in the core: a larger copy fraction s (the time constant falls about as
1/s) or less gate area on vn. Both change the tap voltages, the resistor ratios and the drawn core, so they
wait until the rest of the specification is built.

Untrimmed spread of IREF
------------------------

The first cut's spread was 6.4% (sigma over 20 samples at tt). Attempt 1 gave the x and y copies 288 um2
each, MN1 and MN2 300 um2 each and s = 0.25 (the revised budget): 2.31% on the schematic core with the
first trim array (``signoff sim signoff/cuarta.toml func --corner tt --samples 20``). Attempt 2 resized the
trim path, whose own spread fell from about 1.4% to 0.9% (``doc/trim.rst``), but with the extracted core
the macro's spread came out at 2.73% (2.80% with code 16 centred 3% high, in the whole sign-off run),
above the 2.5% budget. With 20 samples the estimate of a sigma is itself uncertain by about 16%, so the
two runs differ by less than their noise.

Attempt 3 began with a split by device group, by hand: the 20 sample decks of that run (extracted core,
tt) were run again with the mismatch of every device outside one group divided out (``mult = 1e8`` on each
such device, which in the kit's models scales only the mismatch terms). Each group alone gave: tap copies
1.88%, MN1 and MN2 1.03%, trim block 0.86%, core resistors 0.66%, branch mirrors 0.49%, the other PMOS on vp
0.43%, the PNPs 0.07% and every other group below 0.06%, against 2.80% with all of them. The tap copies
lead because a copy mismatch moves MN2's VGS by about n Vt times its relative error, and a tap offset
moves I by about 4% per mV, since the taps sit at R3 / (R2 + R3) = 0.24 of the branch voltages. That term
falls only with the copies' area; s does not change it.

The tap copies at twice their area (four W 8.5 L 17 in series, the same W/L) together with the trim block's
feed copy at four times its area gave 2.56, 2.86 and 2.26% at tt, ss and ff on the schematic core, against
2.85, 3.19 and 2.49% for the present sizes in the same runs (``signoff sim signoff/cuarta.toml func
--corner tt,ss,ff --samples 20 --schematic``), and the same change took the VREF wake-up at tt and 1.62 V
to 22.1 us (``wake`` with ``--schematic``). The feed copy alone at four times its area, on the extracted core
with the start-up of commit fcb9edd, gave 2.57% over 100 samples at tt against 2.54% without it, a
difference well inside the 7% noise of 100 samples. Both were dropped.

With commit fcb9edd the row's 20 samples at tt read 2.43%, so it is met, while 100 samples of the same
deck read 2.54% (``signoff sim signoff/cuarta.toml func --corner tt --samples 100``, extracted core) and
VREF's spread 2.20%. The start-up change added two devices ahead of the trim block in the netlist, which
gave the trim block new draws without changing its matching: VREF, which the trim block does not touch,
kept its 20-sample spread of 2.33% to four digits. The IREF spread therefore sits at its budget, and the 20-sample row passes by less than
its own sampling noise. Well below it needs the tap copies at about four times their area or a higher tap
ratio; both load vn or vp and slow the mode that sets the wake-up, so they wait with that fix.

Trim bench held points read before the core had settled
-------------------------------------------------------

The trim bench held each range's code at the three supplies in one transient per temperature, stepping
the supply by 0.18 V in 1 us with EN high and reading each slot 12 us after the step. The first model
bench (``signoff sim signoff/cuarta.toml model --corner tt``, extracted core, before the fix) fitted a VREF
supply term of 17 mV/V in the 1 uA range against 2 mV/V in the 4 uA range. The cause was the order of the
slots. The 1 uA slot came right after each supply step, and after a step the core recovers along the slow
mode of vn with a time constant of about 6 us at tt (the held run's own record), so that slot read IREF up
to 0.5% and VREF up to 0.2% off their DC values. A wake at each supply, run alone for 200 us, gave 1.0041
uA at 1.62 V and 1.0081 uA at 1.95 V where the held slots had read 1.0012 and 1.0130 (1 uA range, code
14, tt, 27 C). Each supply now gets its own wake-up, with EN low while the supply moves, and the held
points agree with the lone runs to the fourth digit. In the whole run at commit b72a228 the IREF error
after trim came to 1.03% (ff) against 1.42% (ss) in the last whole run before the fix, the error over the
mismatch samples to 1.58% against 1.69%, and the TC after trim to 66.9 and 71.8 ppm/C (1 uA and 4 uA, ff)
against 76.2 and 71.0. The recovery from a supply step itself is a property of the core, the same
slow mode that sets the wake-up, and the datasheet gives it.

Duty record too short for the slow corner's wake-up
---------------------------------------------------

The first duty record held EN high for 25 us a cycle. On the ss card (``make duty CORNER=ss`` at commit
ecb9461, model) it stopped with "signal still drifts by more than a tenth of the 1.000% band",
because at 1.8 V the ss wake-up takes 19.3 us and 25 us leaves VREF still moving at the end of the high
phase, so no settled final value exists. EN now stays high for 50 us, and the ss record gives 19.33 us in
every cycle.

Hand deck of the review's start case
------------------------------------

The design-time start-up deck applied the review's mismatch with MN2 0.2 mV stronger only, and lengthened
y's bottom R3 segment as if it had two head resistors where the kit's res_high_po has one, which added
0.204% instead of 0.2%. The ``forced`` bench, written for sign-off, ran both signs and found the weaker MN2
to be the adverse one: with the start-up's decision inverter broken, released starts at 0.1 and 0.3 uA
stayed near 0.1 V with it and reached 0.90 V with the stronger one (tt, by hand on the patched netlist).
The hand deck's length formula now counts one head, and the sign-off bench runs both signs.

The slow mode, by hand and in four attempts
-------------------------------------------

The slow end of the wake-up was worked out again by hand before the core was touched. With the gain loop
holding MN2's current equal to the y copy, a move of vn by dv moves I by gm dv / (s + gm Ay), and vn is
then charged only by what is left of the tap comparison, gm^2 (Ay - Ax) dv / (s + gm Ay). Here gm is MN1's,
Ax and Ay are the slopes of x and y against I, and Ay - Ax = k R1 with the tap ratio k = R3 / (R2 + R3).
The loop therefore slows vn's own time constant C_vn (1 + gm R_x) / gm, and the gain loop's 1 / w_g, by the
factor F = (s + gm Ay) / (gm k R1). At tt (I 1.4 uA, gm 10 uS, R_x 171 kohm, R1 65 kohm, k 0.244)

    F = (re + R1) / R1 + s R_x / (k R1) + n Vt / (I k R1) = 1.29 + 2.7 + 1.58 = 5.6

so the slow mode is about 5.6 (1 / w_g + C_vn (1 + gm R_x) / gm). For C_vn = 2 pF and a 210 kHz
crossover the hand figure is 4.2 + 3.0 = 7.2 us. The simulated tail after a 100 nA kick out of vp is 4.4 to
4.5 us at tt, ss and ff at 1.8 V and at ss at 1.62 V (fit of VREF's error from 30% to 3% of its largest
excursion, scratch decks of the macro on the schematic cells with a 10 ns maximum step, run outside the
sign-off and not kept in the repository). The same decks give the sensitivities. 1 pF more on vn lengthens
the tail to 5.8 us, 1.4 us per pF against 1.5 by hand. The MIM at g at 0.5 pF and 2 pF gives 3.9 to 4.0 and
5.2 to 5.3 us, about a quarter of the hand figure for the gain loop's term. MN3 at a quarter of its area
changes nothing, because its source follows its gate. The two terms of F that dominate come from the tap current flowing
in R_x and from MN2's own gm, and neither falls with a larger s (the review's W6). Without a change of
structure the tail stays near 4 us, and the release then has to land within a few percent of the working
point, which the sensitivity of I to vn (about 8% of I for 10 mV at the release) rules out.

Four attempts were made in the same scratch decks and dropped. None of them is in the repository.
The scratch figures of this entry and of the candidate's entry below were read at a 10 ns step and the default
tolerance, and none was checked at half the step. The tolerance alone moves a settling time by several
percent (The wake bench's step), so they rank the variants and are not held against any limit.

1. A comparator with a mirror load. MN1 and MN2 became a common-gate pair whose drains meet in a PMOS
   mirror with g on MN2's side, so that g integrates the true difference gm (x - y). A small diode MN0
   on tap x, fed by the x copy, set vn, the y copy fed tap y directly, and the copies ran at half their
   current so that the taps kept s = 0.25. The return ratio lost its clean single pole: DC gain 185 to 277,
   a rise in |T| between 100 and 300 kHz, crossover 42 to 104 kHz and margins from -131 to 82 degrees
   depending on the mirror's size and the MIM. The best of them (a faster mirror, 61 to 82 degrees) still
   had a kick tail of 6.8 to 12 us, because vn's charging current still passes through tap x via MN0, which
   is the same coupling as before.
2. vn driven by a buffer. As a diagnosis, vn was driven from MN0's gate by an ideal unity buffer, so that
   its charging current no longer passed through the taps. The macro then oscillated (a relaxation cycle
   of about 5 us), and the attempt was not pursued with a transistor buffer.
3. A flipped-voltage follower on vn. MN1 lost its cascode, its drain (fed by the x copy) drove a PMOS
   follower whose source is vn, and a core unit on vp biased the follower. Without a capacitor on MN1's drain
   the core oscillated. With 0.2 or 0.5 pF there, the return ratio at the g/gate break kept its DC gain
   near 2000 but crossed unity at 87 to 164 kHz with 33 to 65 degrees of margin and 2 to 40% ringing
   (MIM 1 pF), and at 0.4 pF of MIM the margin went negative. The gain loop's own term 5.6 / w_g stays,
   so the follower could not shorten the tail by more than the vn term even when stable.
4. The release made to track the core current. The start-up's replica of MG took its current from the sink
   line vsk (two core sink units) beside a weaker five-segment L 12 kick, and vn's pre-charge became a
   PMOS copy on vp, so that both scale with I instead of with the supply. VREF's peak stayed at 1.00 to 1.11
   of its final value, but the weaker kick moved the release to 5.6 to 12.5 us after EN and the wake-ups
   at the nine corner and supply points to 10.8 to 25.5 us. With the kick alone (no sink units) the core
   never started.

A smaller MIM at g was also tried on the present core. At 0.5 pF the wake-ups at the nine points were 7.6
to 15.3 us, but the loop kept only 37 to 39 degrees of margin and rang by 23%, past the locked ringing
limit. At 0.7 pF (52 to 54 degrees, 6.4 to 6.8% ringing) the worst wake-up was 18.3 us at ss and 1.62 V
against 10.8 us before, so the gain at one point was lost at another, and the MIM stays at 1 pF. The wake
rows stay open in ``signoff/pending`` with their figures.

The wake bench's step
---------------------

The wake bench ran with a maximum step of 50 ns and ngspice's default tolerances. At tt and 1.8 V it read
5.6 us for the VREF wake-up, and the same deck with its step made a parameter read 7.7, 8.1, 8.4 and 8.8 us
at 20, 10, 5 and 2.5 ns (the wake deck of commit c8179b3 with the step as ``wake_step``, ``signoff sim
signoff/cuarta.toml wake --corner tt,ss,ff --at vdd=1.62,1.8,1.95 --at wake_step=40n,20n,10n,5n,2.5n
--samples 0``, extracted core). A run at 1.25 ns read 8.6 us, so the step alone did not converge.

Cause. ngspice's default relative tolerance of 1e-3 lets VREF's tail sit about 1 mV off. At tt and 1.8 V the
tail crosses the edge of the 1% band with a slope of about 2.5 mV/us, so 1 mV moves the crossing by about
0.4 us, 5% of the figure. With reltol 1e-5 the same point read 8.12, 8.09, 8.08, 8.10, 8.10, 8.11 and
8.13 us at 200, 100, 50, 20, 10, 5 and 2.5 ns.

Each setting below ran at the nine corner and supply points, by hand, from the run folders of the run above
with the step and an ``.options`` line changed. The change is the largest one of any figure (t_vref_us and
t_iref_us in both ranges, and VREF's peak) when the step is halved. The CPU time is that of one run of the
deck with both ranges, averaged over the nine points. With the default tolerance it is the wall time of
runs two at a time on two cores.

=======  ======  ======  =================  ===========
reltol   Step    Change  Where              CPU per run
=======  ======  ======  =================  ===========
1e-3     40 ns   17.0%   ss, 1.62 V, VREF   14 s
1e-3     20 ns   17.5%   tt, 1.8 V, IREF    24 s
1e-3     10 ns   4.5%    tt, 1.8 V, VREF    42 s
1e-3     5 ns    4.5%    tt, 1.8 V, VREF    76 s
1e-4     100 ns  6.3%    ss, 1.62 V, VREF   11 s
1e-4     50 ns   3.1%    ss, 1.62 V, VREF   15 s
1e-4     25 ns   1.6%    ss, 1.62 V, VREF   20 s
1e-5     200 ns  1.8%    tt, 1.8 V, IREF    14 s
1e-5     100 ns  1.1%    tt, 1.8 V, IREF    16 s
1e-5     50 ns   0.75%   ss, 1.62 V, VREF   20 s
1e-6     100 ns  0.9%    tt, 1.8 V, IREF    26 s
=======  ======  ======  =================  ===========

A tighter truncation error was tried only at tt and 1.8 V, with a 40 ns step and the default reltol.
trtol 1, 0.3 and 0.1 gave 8.02, 8.16 and 8.26 us, and chgtol 1e-16 and 1e-18 gave 7.63 and 7.83 us,
against 7.12 us with the defaults. None was run further, since the tolerance removed the error at every
point for less CPU.

The wake deck and the new re-wake deck now use reltol 1e-5 and a maximum step of 100 ns, their parameter
``wake_step``. A step of 200 ns also stays within 2%, but only by 0.2%, so a core whose release differs can
cross it, and it saves a tenth of the CPU time, since at this tolerance the truncation error sets most
steps. One run of the wake deck takes about 16 s of CPU, against about 12 s at 50 ns with the default
tolerance, and one run of the re-wake deck about 95 s.

``make wake-step`` runs both decks at the nine points at their step and at half of it, and fails when a
figure is missing or moves by 2% or more. Its run at commit 329b896 (extracted core, ``make wake-step``)
gave the wake figures below, 1 uA range / 4 uA range, with a largest change of 1.13% (t_iref_us at tt and
1.8 V).

==========  =============  =============  =============  =============  =============  =============
Point       t_vref_us      t_vref_us      t_iref_us      t_iref_us      Peak ratio     Peak ratio
            100 ns         50 ns          100 ns         50 ns          100 ns         50 ns
==========  =============  =============  =============  =============  =============  =============
tt, 1.62 V  18.67 / 18.67  18.66 / 18.66  15.28 / 15.27  15.27 / 15.26  1.000 / 1.000  1.000 / 1.000
tt, 1.8 V   8.09 / 8.09    8.08 / 8.08    7.02 / 7.03    6.94 / 6.96    1.091 / 1.091  1.091 / 1.091
tt, 1.95 V  16.98 / 16.97  16.98 / 16.98  13.65 / 13.63  13.66 / 13.64  1.425 / 1.425  1.425 / 1.425
ss, 1.62 V  13.35 / 13.35  13.39 / 13.39  10.12 / 10.12  10.11 / 10.10  1.015 / 1.015  1.015 / 1.015
ss, 1.8 V   19.50 / 19.50  19.51 / 19.51  15.89 / 15.87  15.90 / 15.88  1.326 / 1.326  1.326 / 1.326
ss, 1.95 V  19.22 / 19.21  19.24 / 19.23  15.67 / 15.64  15.69 / 15.66  1.653 / 1.654  1.653 / 1.654
ff, 1.62 V  17.39 / 17.39  17.39 / 17.39  14.23 / 14.21  14.22 / 14.21  1.000 / 1.000  1.000 / 1.000
ff, 1.8 V   5.28 / 5.28    5.27 / 5.28    5.87 / 5.87    5.85 / 5.85    1.095 / 1.095  1.095 / 1.095
ff, 1.95 V  14.04 / 14.04  14.06 / 14.05  10.91 / 10.89  10.93 / 10.90  1.392 / 1.392  1.393 / 1.393
==========  =============  =============  =============  =============  =============  =============

The re-wake figures of the same run follow, VREF / IREF in us after EN was low for each time, 1 uA range.
The 4 uA range reads within 0.04 us of it. The change is the largest one on halving the step at each point,
over both ranges. Each high phase lasts 40 us. The last tenth of every phase drifted by at most 26% of what
the settling check allows (ss, 1.8 V).

==========  ===========  ===========  ===========  ===========  =======
Point       0.3 us       1 us         3 us         10 us        Change
==========  ===========  ===========  ===========  ===========  =======
tt, 1.62 V  16.4 / 13.1  16.5 / 13.1  16.3 / 12.9  17.0 / 13.6  0.21%
tt, 1.8 V   11.6 / 8.0   15.3 / 11.9  16.1 / 12.7  15.5 / 12.1  0.28%
tt, 1.95 V  16.8 / 13.5  19.0 / 15.7  19.1 / 15.7  18.9 / 15.6  0.07%
ss, 1.62 V  17.4 / 13.7  8.5 / 6.7    18.4 / 14.7  17.9 / 14.2  0.47%
ss, 1.8 V   19.5 / 15.9  20.4 / 16.8  21.0 / 17.4  20.9 / 17.3  0.08%
ss, 1.95 V  19.4 / 15.7  20.9 / 17.3  20.9 / 17.3  20.9 / 17.3  0.07%
ff, 1.62 V  15.0 / 11.8  17.4 / 14.2  17.1 / 14.0  17.3 / 14.1  0.07%
ff, 1.8 V   5.9 / 5.7    12.1 / 8.8   12.5 / 9.4   11.1 / 7.9   0.98%
ff, 1.95 V  14.4 / 11.3  17.1 / 14.0  17.0 / 13.9  16.6 / 13.5  0.17%
==========  ===========  ===========  ===========  ===========  =======

At ss and 1.95 V the figures depend on the tolerance itself (wake deck at 100 ns, by hand as above, both
ranges). With reltol 1e-7 and 1e-8 VREF peaks at 1.22 V instead of 1.50 V, and the paths part about 4.5 us
after EN, while the start-up still pulls. Halving the step at 1e-7 moved nothing (16.70 / 16.27 us at
50 ns). The release at this point is balanced finely enough that a difference of the order of the solver's
tolerance picks the path, so no step makes these figures converge. It is a property of the start-up, not of
the bench.

======  =============  =============  =============
reltol  t_vref_us      t_iref_us      Peak ratio
======  =============  =============  =============
1e-4    19.15 / 19.11  15.60 / 15.55  1.655 / 1.655
1e-5    19.22 / 19.21  15.67 / 15.64  1.653 / 1.654
1e-6    19.24 / 18.56  15.69 / 15.03  1.653 / 1.676
1e-7    16.71 / 16.27  12.79 / 12.23  1.346 / 1.356
1e-8    16.07 / 17.10  12.00 / 13.24  1.360 / 1.336
======  =============  =============  =============

The other benches that read a settling were checked the same way, each against the step halved by hand.

* The start bench reads VREF's final value after each case. At the nine points (``signoff sim
  signoff/cuarta.toml start --corner tt,ss,ff --at vdd=1.62,1.8,1.95 --samples 0``, commit 329b896,
  extracted core) halving every step, 100 ns to 50 ns and 200 ns to 100 ns for the long ramps, moved no
  case by more than 0.003% (en_toggle at ss and 1.62 V, 0.90978 against 0.90980 V). It is unchanged.
* The trim bench reads averages 12 us into each slot and 60 us after each wake-up. At tt and ss (``signoff
  sim signoff/cuarta.toml trim --corner tt --samples 0``, and ss) a step of 100 ns instead of 200 ns moved
  no figure by more than 0.003% (iref_tc_1u_ppm at ss, 54.675 against 54.677). It is unchanged.
* The model bench fits the wake-up's time constants from its own wake runs. These now take the wake
  bench's step and tolerance, which a test holds equal to the wake deck's. At tt and ss (``signoff sim
  signoff/cuarta.toml model --corner tt --samples 0``, and ss) halving every step of the bench moved the
  transistor wake times by at most 1.1% (t_iref at tt and 1.8 V), the fitted time constants by at most
  1.1% and their supply terms by at most 3.3% (tau_iref_v1 at tt), and iref_err_pct by 0.006%. With the
  old 50 ns and default tolerance the same bench at tt fitted tau_vref 1.22 us and tau_iref 1.50 us, against
  1.76 and 1.80 us now, because its transistor wake-up at 1.8 V read 5.60 us where it reads 8.09 us.

The forced bench, which reads VREF after its start-up cases with a 100 ns step, was not checked.

A core without the slow mode, with a start-up of its own (the follower's first cut)
-----------------------------------------------------------------------------------

The fifth attempt takes vn's charging current off tap x. MN1 is no longer a diode. The x copy feeds MN1's
drain d1h, and d1h drives a PMOS follower MF (W 16 L 1 lvt, body on its source) whose source is vn, with
two core units on vp as its bias. vn is then driven at low impedance, and MN1 carries the x copy at every
frequency that d1h follows, so the error at g becomes gm (y - x) alone and the common mode of the tap
comparison no longer settles along a slow mode of its own. MF needs vn - x to exceed its VSG by
about 0.1 V, so MN1 and MN2 became two W 8.7 L 17.3 in series (300 um2 each, moderate inversion), MN3 W 8
L 16 at MN1's current density. The tap copies' filter lost its job and went, the MIM at g became 0.5 pF, and
d1h got 0.5 pF of its own. With 0.1 pF on d1h the follower loop oscillated near 1 MHz, and with 0.3 pF it
rang for 10 us after the start-up. MN2's cascode stayed on vc, since on vn it moved VREF to 0.82 to 0.89 V.

In small signal the attempt does what the hand analysis said. At the g/gate break the loop crosses at
114 to 119 kHz with 82 to 85 degrees of margin and rings by less than 0.4%, and the kick's tail on VREF is
1.3 to 1.7 us against 4.4 to 4.5 us (tt, ss and ff, scratch decks of the schematic, 10 ns and default
tolerance, run outside the sign-off and not checked at half the step). The kick's response has no long tail left, and the wake-up is set by the start-up alone.

Today's start-up does not suit it. It lets go while vn is still 100 to 250 mV below its working level, the
core falls back and the start-up pulls again, two or three times at ff. Its VDD pre-charge of vn then
over-drives the core (VREF peaks of 1.5 to 1.9 times final), and without it the first release dies. A
study of 19 start-up variants on the candidate (scratch decks, schematic, 10 ns) found one that releases
once at every point. It ends the vn boost, now a 2I copy of vp, at the first lock, and holds the pull until
d1h has stopped rising. Both signals come from a slice of MF (W 4 L 1, same gate and source) switched into
an NMOS mirror while the pull is on and compared with I/16 and I/8 copies. The variants that failed were an
NMOS follower from d1h (it never conducts, since d1h sits below vn while vn slews), a boost gated by MF
conducting (released too early), a replica of MN1 on x (it does not track MN1 unless W and L are the same,
and coupled x to vn), freeing g at the first lock (re-arms, 23 us), a stiffer replica of MG (peaks of 1.33
to 1.61) and a release current from VEB over a poly resistor (its power-down leak biased the core, and
once mended it overshot at ss).

Both candidate blocks were kept as design-time netlists in ``benches/blocks/candidate/`` until the follower
was built (they are in commit 79fd111), and the bench ``candidate`` ran the wake deck on them with the wake bench's settings (``signoff sim signoff/cuarta.toml
candidate --corner tt,ss,ff --at vdd=1.62,1.8,1.95``, commit c561704, schematic, 100 ns and reltol
1e-5). Halving the step to 50 ns moved no figure by more than 1.1%.

.. list-table:: Candidate wake-up, VREF 1% / IREF 2% in us (both ranges within 0.3 us) and VREF's peak
   :header-rows: 1

   * - Corner
     - 1.62 V
     - 1.8 V
     - 1.95 V
   * - tt
     - 10.9 / 8.8, 1.00
     - 7.2 / 4.6, 1.00
     - 7.8 / 6.0, 1.06
   * - ss
     - 13.4 / 10.5, 1.00
     - 9.9 / 7.0, 1.00
     - 9.3 / 7.0, 1.07
   * - ff
     - 11.7 / 10.3, 1.00
     - 10.4 / 9.0, 1.00
     - 9.3 / 7.9, 1.00

Against today's core in the same conditions (5.3 to 19.5 us, peaks up to 1.65) the candidate meets the
peak row at every point and the 20 us rows with room, and misses the 12 us target only at ss and 1.62 V.
It is not built into the macro, because none of its other rows has been run. The two more units on vp
raise the supply current to about 20.6 uA at tt (24.78 uA from VDD with 4.14 uA of IREF), above the 20 uA
aimed at, VREF moves to 0.935 to 1.002 V, MN1 keeps only 0.12 V across it at ss and 1.62 V, where loading MF
with the detector's slice moved VREF by up to 14 mV, and TC, PSRR, the spread, the trim centring, the
start cases, the forced bench (which looks for MN2's fingers) and the layout are all to do. What the
start-up still needs is a release current that does not follow the supply. The L 12 chain gives 1.18,
1.57 and 1.93 uA at tt and 1.62, 1.8 and 1.95 V, so the 1.62 V points are released 20 to 40% below their
working current and take 6 to 8 us to recover, which is where the 13.4 us at ss comes from.

Three of the other benches were run on the candidate afterwards, outside the sign-off (the vtc, psrr and func
decks on the schematic cells of this entry, scratch decks at 1.8 V for vtc). Its supply rejection at 1 kHz and
1.62 V is 54.8, 52.5 and 44.2 dB at tt, ss and ff, and IREF at code 16 is 4.15 uA at tt. VREF's TC is far
off, 193, 730 and 99.5 ppm/C at tt, ss and ff against 75. VREF falls with temperature at every corner (at
ss from 1.002 V at 0 C to 0.953 V at 70 C), so the new MN1 to MN3 have moved G and the curvature, and
at ss and 0 C MN1 sits near the edge of saturation. R4 and R3 would have to be solved again for this
core before anything else.

The follower built and taken out again: matched drains, a level shift and 1 pF at g
-----------------------------------------------------------------------------------

The sixth attempt builds the first cut into the macro. It is commit 91ce6e0, with its core redrawn (DRC and
LVS clean, core_vref_tc 2.7, 12.1 and 44.8 ppm/C at tt, ss and ff on the extracted core), and it failed
five locked rows, so the macro went back to the old core and start-up. What follows is why it was built
this way and what the sign-off run found.

The first cut's TC came from MN1's drain. d1h sat one VSG of MF below vn, so MN1's upper device kept 0.19 V
at tt and 0.09 V at ss and 0 C (its VDSAT is 0.08 to 0.1 V), while MN2 kept 0.27 V under its cascode on vc.
x - y then moved with temperature, and at 4% of I per mV it moved I by -1.3% from 0 to 70 C at tt where the
old core held +0.15%. A sweep of the macro at 0 and 70 C (scratch decks, schematic, 1.8 V, 40 us each)
separated the two parts. Widening MF to W 128 raised MN1's drain by about 70 mV and cut VREF's fall at ss
from 49.7 to 10.6 mV, so the headroom was the ss part. The tt part stayed (8 mV), because the two drains
still differed.

MN1 therefore gets a cascode on vc like MN2's (XMC1), so both drains sit at the same level, and d1h, now
the cascode's drain near vn, reaches MF's gate through an lvt NMOS follower XLV biased at I/4 (d1l).
With this a sweep at 0, 35 and 70 C (scratch decks, schematic, each corner at its own supply) gives
17.6, 35.5 and 24.2 ppm/C at tt, ss and ff.

Two other ways were tried first and dropped.

- A native NMOS follower (nfet_03v3_nvt W 10 L 0.6) from d1h onto vn, with MN1 cascoded and a poly sink of
  0.8 Mohm on vn, has the headroom and the TC (12, 25 and 27 ppm/C on the same sweep). But with vn sourced from VDD the
  core has a second way to run. At ff and 1.95 V, with a weaker sink (1.2 Mohm) or with the follower's
  supply limited to a copy of I, the wake-up ended in a relaxation with vn near VDD and VREF at 1.6 to
  1.7 V. The follower loop alone (main loop frozen by a large capacitor at g) had 43 to 54 degrees of margin
  with 0.5 pF on d1h and 25 to 38 degrees with 0.29 pF.
- A supply-independent pull for the start-up, its L 12 chains replaced by one L 2 to 8 device whose gate is
  clamped by two NMOS diodes, made the pull so strong that the start-up let go 1.1 to 2.3 us after EN and
  VREF peaked at 1.4 to 1.9 times its final value.

The built core first kept the first cut's 0.5 pF at g, and the core alone then had a limit cycle at ff. The
core's TC bench, which starts the core alone from initial conditions near its working point, never settled
there: vn swung between 0.44 and 1.4 V with a period of 2.75 us and VREF sat near 1.65 V. When vn falls
fast through MF, MN2's gate charge pulls d2 and, through MC2, g down. The core current then surges, the x copy
drives d1h to the rail, and vn is held high until MN1 has discharged d1h again. On the same bench (ff, 70 C,
schematic) the cycle stays at 0.5 and 0.65 pF at g and is gone at 0.8 and 1 pF. MN1's cascode is needed for
it. Without XMC1 the core settles from the same start, at the cost of the TC (55.7, 68.4 and 21.7 ppm/C on
the same sweep).
Taking the PMOS follower back to its first cut also removes it. The gain node keeps 1 pF (XCC 22.4 um, as in
the old core), a margin of 1.5 over the last value that cycled. That halves the crossover to about 73 kHz,
and the kick's tail is 2.5 to 3.2 us (scratch deck, 10 ns and default tolerance, not checked at half the
step), against 1.5 us aimed at and 4.7 to 4.9 us on the old core.

The start-up is the first cut's, with its ports renamed (d1l for d1h). On the bench of its levels
(``benches/blocks/startup_block.sp``, schematic, by hand) the working current, the PNP-off tops, the
release and the re-arm levels came out within 0.01 uA of the old core's at tt and ff (at ss the release
was 0.84 uA against 0.81), and every start case under the review mismatch ended at VREF 0.933, 0.934 and
0.935 V at tt, ss and ff.

The whole sign-off run (``signoff run signoff/cuarta.toml`` at commit 91ce6e0, extracted core, 8 cores,
31 minutes, wake benches at 100 ns and reltol 1e-5, not checked at half the step on this core) met the wake rows at the nominal points and the re-wake row for the first time, and failed
others that the old core meets.

.. list-table:: The built follower core against the old one, worst figure of each row that moved
   :header-rows: 1

   * - Row
     - Limit
     - Follower core
     - Old core
   * - EN to VREF within 1%, every corner and supply
     - 20 us
     - 17.4 us (ss, 1.62 V)
     - 19.5 us
   * - the same, 20 samples at ss
     - 20 us
     - 21.1 us (1.62 V, sample 4), 2 of 120 over
     - 21.8 us
   * - Wake-up after EN was low for 0.3 to 10 us
     - 20 us
     - 19.4 us, met
     - 21.0 us
   * - VREF's peak during the wake-up
     - 1.10
     - 1.15 (ss, 1.95 V)
     - 1.65
   * - Kick's tail on VREF (stab, slow_tau_us)
     - 1.5 us (target)
     - 2.7 to 3.4 us
     - 4.7 to 4.9 us
   * - VREF TC, 0 to 70 C
     - 75 ppm/C
     - no figure at ss
     - 45.6 ppm/C
   * - the same, 20 samples at tt
     - 75 ppm/C
     - 1505 ppm/C (sample 3), 2 of 20 over
     - 63.2 ppm/C
   * - VREF rejection at 1 kHz, 1.62 V
     - 40 dB
     - 23.7 dB (ff)
     - 43.7 dB
   * - IREF spread at code 16, sigma over mean
     - 2.5%
     - 3.0%
     - 2.43%
   * - VREF spread, sigma over mean
     - 2.5%
     - 2.96%
     - 2.33%
   * - Active supply current
     - 24 uA (20 aimed at)
     - 20.9 uA
     - 19.0 uA

The TC failures are wake-ups that had not ended when the vtc bench read VREF. At ss the bench read 0.909,
0.881 and 0.790 V at 20, 30 and 50 C against 0.931 V at the other temperatures, and at tt sample 3 it read
1.029 V at 0 C. The settled points lie within 1 mV of each other. So the start-up with its lock detector
sometimes lets go far from the working point, or pulls again, and the recovery takes longer than the
bench's window, which the wake bench's 20 samples at ss show too (two runs past 20 us). The larger spread was not
analysed further. MN1 and MN2 are now series pairs in moderate inversion, and that is where to look first.
The PSRR had a first look on the schematic (``signoff sim signoff/cuarta.toml psrr --corner ff --at
vdd=1.62 --schematic`` on commit 91ce6e0 and on copies edited for the test). It reads 27.3 dB there. It stays
at 27.4 dB with XLV's drain on a quiet source instead of VDD, and at 27.3 dB without XDC. With XCC's other
plate on VSS instead of VDD it falls to 22.5 dB. So the ripple does not enter through the follower's supply.
A candidate not yet tested is the x copy. It now feeds d1h, a node held to ground, while the y copy feeds g,
which follows VDD. What the next attempt needs is a start-up whose release does not depend on the lock
detector's timing, and the path by which the ripple reaches VREF.

The follower's seventh attempt: its supply rejection repaired, its follower loop short of margin
-------------------------------------------------------------------------------------------------

The seventh attempt took the sixth attempt's follower core and worked through the review's findings W12 to W21
on it. It is commit f3c7724, with the core redrawn and its own start-up, and it was not built into the macro,
because its follower loop has 24 to 39 degrees of margin, the repairs that add margin slow the gain loop, and
its start-up fails the start bench. The macro keeps the old core and start-up. Unless a run is named as
extracted, every figure below is from the schematic, read with signoff's own start-up file for ngspice (see
the end of this entry).

Supply rejection. By hand at ff, 70 C and 1.62 V, d1h = vn - VSG(MF) + VGS(XLV) = 0.855 - 0.30 + 0.47 = 1.02
V, while the x copy's cascode needs d1h below about 1.0 V. A native NMOS for XLV (nfet_05v0_nvt, W 2 L 4) has
a VGS near 0.15 V and puts d1h at 0.68 V at ss and 0 C and 0.83 V at ff, 70 C, with MC1 keeping 3.2 VDSAT at
ss. That alone took the 1 kHz rejection at ff from 27.3 to 43.0 dB. The y copy's cascode was then in triode at
ff, because g = VDD - VSG(MG) sat at 1.02 V, and MG at L 8 instead of L 4 lowers g to 0.88 V (the start-up's
replica of MG follows it). The VREF copies then limited it. Their lower device keeps only 1.4 to 1.6 VDSAT at
both corners, so every PMOS cascode went from W 8 L 1 to W 12 L 2 for a higher intrinsic gain. The psrr bench
(``signoff sim signoff/cuarta.toml psrr --corner tt,ss,ff --schematic``) then reads 54.5, 52.8 and 47.3 dB at
tt, ss and ff. Raising vpc to give the cascodes more room made it worse (20.7 dB at ff with XPPC at W 2 L 6),
because the lower devices then leave saturation. Fed from a quiet copy of VDD with their VSG kept (an AC
analysis at ff, 1.62 V), the core reads 50.5 dB with the x copy quiet, 54.7 dB with the VREF copies quiet
and 51.8 dB with both. What is left with the VREF copies quiet is mostly the x copy's path, so the x copy
meets the review's budget of 52 dB for each path and the VREF copies, near 50.5 dB, do not.

.. list-table:: Headroom of the cascoded copies, |VDS| over VDSAT, seventh core at 1.62 V (.op, schematic)
   :header-rows: 1

   * - Device
     - ss, 0 C
     - ff, 70 C
   * - x copy XPX, upper of its three lower devices and cascode
     - 2.1 and 8.8
     - 1.8 and 2.9
   * - y copy XPY, cascode
     - 8.4
     - 2.3
   * - VREF copy XPR1, lower device and cascode
     - 1.5 and 4.0
     - 1.4 and 1.7
   * - branch copy XPA1, lower device and cascode
     - 1.6 and 7.0
     - 1.4 and 5.0
   * - vp's diode XPD1, lower device and cascode
     - 1.6 and 7.3
     - 1.4 and 2.2
   * - MC1 and MC2
     - 3.2 and 3.8
     - 6.2 and 7.1
   * - MN1A and MN2A (upper of each pair)
     - 3.6 and 3.6
     - 2.4 and 2.4
   * - MN3 and a sink unit XNS1
     - 4.0 and 2.8
     - 2.5 and 1.9

The core was redrawn with these sizes (XLV as a native 5 V device placed clear of d1l's riser) and is DRC and
LVS clean, with core_vref_tc at 7.2 ppm/C at worst and both planted faults caught (``signoff run
signoff/cuarta_core.toml`` at commit f3c7724, extracted).

The follower loop. A Tian break at XLV's gate, made in a copy of the stab run's own deck and core
(``cuarta/follower.py`` at commit f3c7724), reads 31.8, 38.8 and 23.8 degrees at tt, ss and ff, with
crossovers of 608, 542 and 687 kHz and 0.5 pF on d1h. The review's hand figure was about 55 degrees. Its
return ratio falls as an integrator to about 2 at 100 kHz, rises again to 4 to 6 between 200 and 300 kHz, and
loses 120 degrees of phase on the way to its crossover. With g frozen by 1 uF, the loop alone still has 38 and
26 degrees at tt and ff, so most of the excess phase is the follower's own. XLV's bias hardly matters (four
times the current in XNL gave 38 and 32 degrees), nor does MF's size (W 4 gave 34 and 27). Without XDH the
margin at ff rose to 43 degrees and stayed at 38 at tt. With g active, a 1 Mohm filter on the gates of every
vp copy that feeds the loop (the x and y copies, vn's bias units, the branches and XPS) gave 37 and 31
degrees. A hand figure points at MN1 itself. The pair of W 8.7 L 17.3 devices at I/4 has a gm near 7 uS
against about 2.5 pF of gate, a transit frequency near 0.45 MHz, which is inside the loop's crossover. This
was not isolated by a run.

More capacitance on d1h buys margin but costs the gain loop. With 1 pF the worst crossing had 48, 58 and 39
degrees. With 2 pF every crossing has 61 degrees or more, but the gain loop's crossover jumps from 51 kHz to
195 to 203 kHz, its kick tail grows from 3.5 to 4.1 us to 6.0 us, and six of the nine wake-up runs still drift
when the bench reads them at 42 us. The x and y copies both follow vp. When the follower is fast, the x copy's
current reaches g through vn and MN2 and cancels the y copy's direct path into g. When it is slow, the loop g,
MG, vp, y copy, g is left, and it crosses near 200 kHz. So this core needs a follower that is several times
faster than the gain loop, and MN1, sized for matching, is too slow for that. A next attempt would start from
the comparison devices, a shorter MN1 and MN2 of the same area at a higher current density, with the spread
checked first, or from a y copy that reaches g without bypassing the follower.

With the sixth attempt's start-up, the wake-up at the nine corner and supply points took 6.9 to 21.4 us, with
peaks of 1.16 at most (``signoff sim signoff/cuarta.toml wake --corner tt,ss,ff --at vdd=1.62,1.8,1.95
--schematic`` at commit f3c7724 with that start-up, 100 ns step, not checked at half the step), and the gain
loop's kick tail is 3.5 to 4.1 us against 4.7 to 4.9 us on the old core.

With its own start-up the wake-up is another matter. The attempt's start-up (described in ``doc/startup.rst``
at commit f3c7724) pulls the core to a current referenced like the core's, VEB over five res_high_po segments
through a replica of MG, so that the pull no longer follows VDD. It compares MF with a quarter-width replica
through a differential pair, decides through Schmitt inverters and a release latch of two NOR gates that lets
go exactly once, releases a core that never locks after a timer, and re-arms only on EN low or a core current
well below the release level. It draws 0.28 uA after the release. On the seventh core the nine corner and
supply points woke in 2.1 to 12.1 us with peaks of 1.05 at most (the same wake command, schematic, 100 ns
step, not checked at half the step). On the earlier cut of the core (commit 9b83383), 100 samples at tt and 1.8 V gave no start-up holding,
and 99 of them woke within 11.4 us. The 100th, sample 74, never settled, because its MN3 was cut off (the
spread below). The first 39 of 100 samples at ss and 1.62 V gave 4 later than 12 us and none later than 20 us,
worst 13.9 us (wake bench with ``--samples 100``, schematic). One wake figure, ff at 1.62 V, moved by less
than 0.01 us at half the step. The start-up's own failures on the way are in the next entry.

The whole sign-off run of the attempt (``signoff run signoff/cuarta.toml`` on the design of commit f3c7724,
extracted core, six cores) was stopped after 50 minutes, before its trim, model, rewake, stab and forced
benches and its spread samples had run, so the rows below are the only ones it judged. On the extracted
core the nine points woke in 6.8 to 12.3 us with peaks of 1.07 at most, and the 60 runs at ss over 20
samples within 15.4 us (peaks up to 1.13), where the old core reaches 21.8 us (100 ns step, none of these
checked at half the step). VREF's TC was 7.1, 16.4 and
6.9 ppm/C at tt, ss and ff, and 64.6 ppm/C at worst over 20 samples at tt. PSRR at 1.62 V read 47.0, 46.4
and 41.6 dB at tt, ss and ff, and the active supply current 20.9 uA at tt and 24.2 uA at ff. The start
bench failed, so the attempt fails a locked row that the old core meets. From partial core currents of
0.55 and 0.75 uA VREF ended at 0.12 and 0.49 V at ff, and after a supply ramp of 1 ms at 0.07 V. At tt,
sample 3 ended at 0.07 to 0.19 V from 0.55 and 0.65 uA and after the slow ramp. The new start-up lets go
once and re-arms only when I falls below its re-arm level. Why it does not restart a core parked at these
currents, or one whose supply ramp outlasts its timer, was not analysed, and its re-arm path is the first
place to look.

Spread. Each device group's share was found by muting the mismatch of every other group. The kit divides each
device's mismatch by the square root of w l mult and uses mult for nothing else, so a mult of 1e12 mutes a
device without changing its size or the order of the random draws. With every group on, the decks reproduce
the sign-off's sample 1 exactly, and the groups' deviations add up to each sample's deviation within 0.05%
(func bench decks of the sixth core with XLV native, tt, 1.8 V, 4 uA range, code 16, 20 samples, run by hand).
The full run reads 2.97% for IREF and 2.84% for VREF.

.. list-table:: Largest shares of the follower core's spread, sigma over mean
   :header-rows: 1

   * - Group
     - IREF
     - VREF
   * - x and y tap copies, lower devices
     - 2.45%
     - 2.01%
   * - MN3's sink (XNSR alone 1.86% of VREF)
     - 0.03%
     - 1.90%
   * - MN1 and MN2
     - 0.82%
     - 0.67%
   * - branch copies XPA and XPB
     - 0.70%
     - 0.57%
   * - R3
     - 0.69%
     - 0.56%
   * - trim array, all its groups
     - 0.78%
     - 0
   * - everything else, each
     - 0.22% or less
     - 0.30% or less

The taps sit at 0.38 V of overdrive, and their error reaches a - b multiplied by about 4.1 (86 over 21
segments). Taps of four W 10 L 20 in series (800 um2 each, the same W/L) with the sink units at W 4 L 8 gave
1.90% and 1.58% on the same 20 seeds and 1.93% and 1.66% on 100, for 1024 um2 more gate on vp (roughly 2 to 4
us more for the pull, not run). The sink's share comes from a bias error that the old core has as well. MN3
should carry I/2, the difference of eight sink units and seven VREF copies, but XPS's lower device sits just
inside triode (0.287 V against a VDSAT of 0.297 V at tt) and the sink units run at 0.24 to 0.27 V against
XNSR's 0.65 V, so MN3 carries 293 nA instead of 745 nA in the follower core and 276 nA instead of 744 nA in
the old one (``signoff sim signoff/cuarta.toml func --corner tt --schematic``, transient end point). Each
error of the sink reaches MN3 about 19 times over. In one of 100 samples of the follower core MN3 was cut off
and VREF read 1.19 V. The old core's 100 wake-up samples at tt read VREF from 0.863 to 0.970 V, with no such
outlier. Mending the sink moves VREF and its TC, so it was left for the core that follows.

Hand runs and signoff's start-up file. On the seventh core the func bench at ss on the extracted core read
VREF 0.865 V with the start-up's pull resting at 1.39 V, the hold of review finding W13. The same deck run by
hand without signoff's start-up file settled at 0.931 V, and the difference is ``set ng_nomodcheck`` alone. So
decks run by hand here use signoff's start-up settings (num_threads 1, ng_nomodcheck, norefvalue, ngbehavior
hsa), or they can miss a state that the sign-off sees.

The seventh attempt's start-up: what failed on the way
------------------------------------------------------

The start-up was redrawn for the follower core (``doc/startup.rst`` at commit f3c7724). Every figure here
comes from hand decks of the macro's schematic, made from the wake bench's run folders at 100 ns and reltol
1e-5, range 0 only, not checked at half the step, and not kept.

- The release latch rang at EN. Its two NOR gates, ``pull`` and ``released``, were both cleared by EN low
  and left that common low state together when EN rose, so both rose, both fell, and ngspice took 1 ns
  steps (0.55 us of the wake-up in 240 s at tt, 1.8 V). The EN clear of ``released`` now comes through a
  delay of about 20 ns, so that ``pull`` rises first.
- A Schmitt inverter of L 0.5 on the timer's slow ramp drew its crowbar current for microseconds: the
  macro's supply current rose from 26 to 45 uA while the timer ramped (tt, 1.8 V). The timer, the settle
  delay and the level now use a Schmitt inverter of L 8.
- The first lock detector kept the slice of MF and put its drain on the source of an NMOS common-gate
  device, to hold it near ground like MF's. An NMOS can only feed current into its source node, so the
  slice's current had nowhere to go, its drain rose to vn and the lock never came; the timer let go at
  7.2 us after EN (tt, 1.8 V). The detector is now a replica of MF with its drain on VSS and a differential
  pair on vn and the replica's source.
- With a settle delay of about 0.8 us the cell let go 1.3 to 1.9 us after EN, before the core had settled
  under the pull: VREF was 4 to 26% low and vn 3 to 82 mV low at the release, and the nine points woke in
  2.1 to 13.5 us (VREF within 1%). A delay of about 1.5 us (0.16 pF) gave 1.8 to 12.9 us.
- After the release the cell drew 0.43 uA at 40 us, still falling (tt, 1.8 V, ammeter in the start-up's
  supply). The replica's source vr floated once its copy was switched off, and the pair's XMB then
  conducted backwards from the tail into lk, 0.15 uA. vr is now grounded while the pull is off.
- More PTAT in the pull reference (M1R at W 0.5 L 4, MP at a sixteenth of its density) brought ff from
  12.9 to 12.2 us but pushed tt and ss over their working current (VREF peaks up to 1.08 at ss, 1.95 V,
  and 12.6 us there), so it was dropped.

What is left: VEB over RP falls with temperature while the core's current is flat, so at ff and 70 C the pull
holds the core about 24% below its working current, against about 0 at tt and ss, and ff at 1.62 V wakes in
12.6 us, the slowest of the nine points (``doc/startup.rst`` at commit f3c7724).

A VREF readout that starves MN3 (one mismatch sample of the follower core)
---------------------------------------------------------------------------

Over 100 samples of the wake bench at tt and 1.8 V (``signoff sim signoff/cuarta.toml wake --corner tt
--at vdd=1.8 --schematic --samples 100``, commit 9b83383), sample 74 gave no settling time: VREF climbs
from 1.00 V at 5 us to 1.18 V at 42 us and is still rising, in both ranges, while the start-up has let go
and vn, vp and g have settled within 1 mV by 12 us. xr climbs with it, from 0.30 to 0.49 V, so MN3 (gate
on vn, 0.909 V) is cut off: in this sample the sink on xr takes less than the seven VREF copies give, and
the rest can only charge VREF's 5 pF. The sixth attempt's start-up on the same sample does the same (hand
deck of that sample's run folder with its start-up cell swapped, run with the sign-off's ngspice settings,
range 0). So it is the core's readout, not the start-up: MN3's nominal I/2 through the sink (eight units
against 3.5 I from the copies) is not enough margin for the small sink units' mismatch. Not repaired here,
since the core cell was not to change.

The start-up's release when warm
--------------------------------

The locked wake rows pair each process with one temperature, and the crossings woke fast transistors hot
and slow ones cold only, so typical and slow transistors had never been woken above 27 C. Woken at 0, 27,
50 and 70 C at every supply (``signoff sim signoff/cuarta.toml wake --corner tt,ss,ff --at
vdd=1.62,1.8,1.95 --at temp=0,27,50,70 --samples 0`` at commit 6403110, extracted core), VREF took 26.2 us
at tt, 70 C and 1.8 V, and at ss and 1.62 V the 42 us record had not settled at 50 and 70 C. The split bench
(62 us record, 25 ns step) put the last of these at 35.8 us.

By hand at ss, 70 C, 1.62 V. The start-up compares an I/4 copy on ``sense`` with M2, whose gate ``gate``
is a diode stack, M1 on a PNP, fed by an I/16 copy. Nothing biases that stack in power-down, so ``gate``
starts from its leakage level and has to rise to about 1.0 V. Its node carried about 0.1 pF (M2's W 8 L 1
gate, M1's, the drains and the wire), so about 75 fC. While I ramps to the release level of about 0.8 uA in
a microsecond, I/16 delivers about 25 fC. So ``gate`` is still near 0.5 V when the sense copy reaches its
share, M2 sinks almost nothing, and ``sense`` rises as soon as the sense copy conducts. The release is then
a race between two copies and not the comparison of I with VEB/RS. Warm makes it worse, because the stack's
leakage levels are lower (``gate`` at 0.24 V against 0.37 V at 27 C, tt), the sense copy conducts earlier,
and VEB/RS itself falls by about 17% from 27 to 70 C. The split bench of commit 6403110 confirms it. At ss,
70 C, 1.62 V the pull lets go 2.93 us after EN with I at 0.29 uA, 77% short of 1.24 uA, and vn 32% below
its level, against 4.71 us and 2.4% short at 0 C. At tt, 70 C, 1.8 V it lets go while ``gate`` is at 0.45 V
against its settled 0.98 V (a hand trace of that run). VREF then falls back and climbs along the slow mode.

The fix. The reference copy carries I/4 and M2 is W 2 L 1, at M1's density, so the node is about half as
large and is fed four times faster, and ``gate`` reaches its level before the sense copy can outrun M2.
The PNP at I/4 raises the release level by Vt ln 4, about 6%. The copy costs 3I/16, and the active supply
current went from 19.0 to 19.27 uA. At ss, 0 C, 1.62 V, where the stack is highest, the copy still carries
0.311 uA against I/4 = 0.310 uA. The copy's L 16 is two L 8 in series. With one device fewer the blocks
after the start-up in the netlist drew new mismatch, and the 20-sample IREF spread read 3.15% instead of
2.43% with VREF unchanged sample by sample (a whole sign-off run of that version, not kept), which shows how
close that row sits to its own sampling noise. With the device count kept, IREF matches the old run sample
by sample.

With the fix at ss, 70 C, 1.62 V the pull lets go 3.92 us after EN with I 24% short and vn 7.4% low, and VREF
is within 1% at 17.7 us. At tt, 70 C, 1.8 V it lets go at 2.40 us with vn within 0.5% of its level (split
bench at commit 766a550). The whole sign-off run of commit 766a550 (extracted core) gives the table below,
VREF / IREF in us, both ranges alike within 0.05 us. The IREF row holds at every point, by 5 ns at ss,
70 C, 1.95 V. VREF misses 20 us at seven of the 36 points, tt at 1.95 V and 70 C and ss at 1.8 and 1.95 V
from 27 C up, where the core is over-driven after the release (VREF peaks of 1.30 to 1.71 times its final
value there). Against the old start-up the fix is a trade. It shortened the wake-ups that the race had
released far too early (tt, 1.8 V, 50 and 70 C from 24.2 and 26.2 to 14.7 and 16.6 us, ss, 1.62 V, 50 and
70 C from unsettled to 15.2 and 17.7 us), and lengthened others, most at 1.95 V when warm (ss, 1.95 V, 50
and 70 C from 16.0 and 14.7 to 22.8 and 24.2 us, tt, 1.95 V, 70 C from 17.8 to 20.5 us), where the early
release had offset the over-drive, and the typical one (tt, 27 C, 1.8 V from 8.1 to 11.2 us). The worst of
the 36 points fell from unsettled in 42 us (35.8 us in the split bench's record) to 24.2 us.

==========  =============  =============  =============  =============
Point       0 C            27 C           50 C           70 C
==========  =============  =============  =============  =============
tt, 1.62 V  15.7 / 12.5    19.3 / 15.9    19.5 / 15.9    19.6 / 15.8
tt, 1.8 V   8.1 / 6.8      11.2 / 7.9     14.7 / 11.2    16.6 / 12.8
tt, 1.95 V  16.0 / 12.9    18.1 / 14.8    19.4 / 15.9    20.5 / 16.8
ss, 1.62 V  8.2 / 9.7      12.2 / 10.1    15.2 / 11.5    17.7 / 13.2
ss, 1.8 V   19.5 / 15.9    20.1 / 16.2    21.3 / 17.2    22.6 / 18.4
ss, 1.95 V  19.3 / 15.7    21.1 / 17.3    22.8 / 18.8    24.2 / 20.0
ff, 1.62 V  16.9 / 14.3    17.2 / 14.4    17.2 / 14.2    17.7 / 14.5
ff, 1.8 V   15.3 / 12.7    10.6 / 8.0     5.1 / 5.6      7.6 / 5.6
ff, 1.95 V  10.4 / 7.8     13.6 / 10.9    15.0 / 12.1    15.9 / 12.8
==========  =============  =============  =============  =============

Three attempts were made on the row. The fix above is the second, and the other two were dropped. The
first two were run at the 36 points with the command above, extracted core.

1. ``gate`` parked at VDD in power-down by a PMOS on en, with an NMOS on en in series with M1's source so
   that the park draws no current. M2 then sinks hard from the first instant and the release can only come
   late. It came too late: at tt, 27 C, 1.8 V at 2.42 us with I 4.7% short (15.5% before), after which the
   core over-drove to a VREF peak of 1.19 and took 16.0 us instead of 8.1. The worst of the 36 points was
   24.7 us (ss, 1.95 V, 70 C), and ss, 1.8 V, 0 C took 20.9 us, which fails a locked row that is met.
2. The fix above, kept.
3. g tied to the start-up's replica of MG through 0.5 to 2 Mohm of res_high_po rather than through the
   transmission gate alone, with the release level raised (RS as one resistor of the length of 16 and 20
segments) and the hysteresis
   widened to match, so that the gain loop would already work during the pull with the replica as an
   anchor and the release would leave g where the loop wants it. By hand the tie's loop gain is about 31
   at 1 Mohm. Instead g followed vn's over-charge while the pull was still on: VREF peaked at 1.4 to 2.1
   times its final value, and most runs at 0 and 70 C had not settled in 42 us (a scratch copy of the
   start-up, 18 points at 0 and 70 C for each setting). Dropped.

What-if runs on scratch copies of the start-up, with ideal sources that no product may contain, show why
tuning the pull does not close the row. The two L 12 chains and vn's pre-charge were driven from fixed
levels or fixed currents in turn. Driving the chains from a fixed level (on the first attempt's start-up)
made 1.95 V worse, not better, because the over-drive there comes from vn's pre-charge. That pre-charge is a
PMOS chain from VDD, about four times stronger at 1.95 V than at 1.62 V, and it leaves vn 12% over its level
at ss, 70 C, 1.95 V. But with the new reference branch no fixed pre-charge current from 0.2 to 0.5 uA, with
the chains as drawn or driven from a fixed level, kept the points run (0 and 70 C, or 0, 27 and 70 C) within
20 us. The best current for ss was the worst for tt and ff when warm, and the other way round. In weak
inversion 22 mV of vn against y drives about 250 nA into g at the release (ss, 70 C, 1.8 V), and MG's
exponential turns that into the over-drive. So the release has to land vn within about 10 mV of its working
level, and that level is known only to the settled core. A start-up that makes vn consistent with the present
current cannot beat the slow mode either, because under the closed gain loop vn's level for the present I
moves with vn itself, through I and tap x, with a loop gain near 0.82 (F = 1 / (1 - 0.82), about 5.6).
The row stays open until the core's slow mode is removed.

The split-bench figures of this entry were read at a 25 ns step and checked at 12.5 ns, which moved none of
them by more than 0.6%, for the old start-up (commit 6403110) and the new one (commit 766a550). The old
start-up's 26.2 us at tt, 70 C, 1.8 V, read with the wake bench's 100 ns step, lies within 1.6% of the split
bench's 26.6 us at 12.5 ns. The worst sample of wake_vref_mismatch (ss, 1.8 V, sample 20) reads 21.75 us at
the wake bench's 100 ns and 21.76 us at 50 ns (its run folder of the whole run, by hand with signoff's
start-up file). The figures of the first and third attempts and of the what-if runs were not
checked at half the step. They rank the variants and are held against no limit.

vn's pre-charge at the supply's ends
------------------------------------

The start-up of commit 766a550 charged vn, the tap copies' gate line, with a PMOS stack from VDD while the
pull held. Its current grows with the supply, so the charge it had delivered at the release depended on
the supply and on how long the pull lasted. At ss, 1.95 V, 70 C the cell let go 2.46 us after EN with vn
85 mV over its settled level. vn then peaked 117 mV over it, VREF 1.71 times its final value, and VREF
took 24.6 us to come within 1%, where the race of the older start-up had let go earlier, at 1.91 us, and
taken 14.7 us. After EN was low for 1 us at tt, 1.62 V, 50 C, the other nodes were still partly charged,
the cell let go 2.88 us after EN instead of 3.27, and vn stood 62 mV short of its level instead of 52:
21.2 us instead of 19.6. The locked rewake row runs at each corner's own temperature only, so a re-wake
row at 0, 27, 50 and 70 C (rewake_temperature) was added first. On the start-up of commit 766a550 it read
24.33 us at ss, 1.95 V, 70 C, with 64 of its 576 figures over 20 us (``signoff sim signoff/cuarta.toml
rewake --corner tt,ss,ff --at vdd=1.62,1.8,1.95 --at temp=0,27,50,70 --samples 0``, extracted core).

By hand. While the pull holds, MN1 is a diode from vn to x fed by the x copy (I/4), and vn settles where
MN1 sinks what reaches it. A current I_ch added from VDD leaves vn about n Vt ln(1 + 4 I_ch / I) above
the level of the present I, once it has had time, and short of it before. The stack's I_ch goes as
(VDD - Vtp)^2 with Vtp the PMOS threshold, about 1.8 times from 1.62 to 1.95 V, and the release time falls with the supply, so
no size of the stack serves both ends. What the cell can know is vn's level itself: x plus MN1's VGS at
its current density. A source follower charges vn fast while vn is far below its gate's level and stops
by itself near it, so the pre-charge becomes a level, not a charge. The follower's source sits on vn, a
local loop of negative sign whose only pole is vn's 6 to 9 pF against the follower's gm. Its gate line must
keep up with I during the pull, and its copy must keep its headroom at 1.62 V, where the line's top sits
about 1.3 to 1.5 V above ground.

Three attempts were made, each first in a scratch harness: the extracted core and the blocks from
signoff's run folders, one wake-up in the 4 uA range and a re-wake after 1 us low, 100 ns step,
reltol 1e-5, each final value the mean of the last 10 us of a 60 us phase, at the 36 points of 0, 27,
50 and 70 C, three supplies and three corners, or at a subset of them (not committed; the sign-off
run of the kept one is below).

1. The level from the present I: an I/4 copy through FD (F's twin) and RD (nfet_01v8 W 6.5 L 2) into
   seven res_high_po segments, so that I RB / 4 stands for x. The 1.95 V points were mended (ss, 1.95 V,
   70 C in 10.5 us), but I RB is linear in I while x follows the PNP's log, and I at the release is 32 to
   38% short at 1.62 V against 19 to 26% at 1.8 and 1.95 V. So the level stood about 30 mV lower at 1.62
   V, and tt, 1.62 V, 50 C took 21.6 us and ss, 1.62 V, 70 C 25.8 us; raised (RD W 4, eight segments), the
   misses moved to ss, 1.95 V (21.2 and 22.2 us). Dropped.
2. The level from VEB over a resistor: an lvt twin of M2 on the start-up's line ``gate`` over 13 segments,
   mirrored into the same stack, so that the level no longer follows I. vn then reached its working level
   while I was still at a half of its own, MN2 drew g down through the transmission gate, and the core was
   over-driven at the release: VREF peaked at 1.62 and took 17.9 us, 20.8 after 1 us low, at tt, 1.8 V,
   27 C. vn must not lead I during the pull. Dropped.
3. Kept: the level from a local tap. An I/4 copy feeds a PNP QX and 41 segments tapped at 10 (xt), whose
   share of VEB follows the PNP's log as x does, and RD on an I/16 copy stands on xt. At the 36 points the
   harness read 20.3 and 20.9 us at worst with RD at W 3.6 L 2, 18.9 and 19.4 us at W 5.6 L 2, and with the
   estimated wire loads of the new nodes added 19.1 us at tt, 1.95 V, 70 C, since RD's 100 fF of gate made
   the level lag I. RD at W 4.5 L 1 (a quarter of the gate) gave 18.1 us for the wake-up and 19.1 us after
   1 us low at worst, ss, 1.62 V, 70 C and ss, 1.95 V, 0 C.

Variants of the kept attempt, in the same harness: an I/32 copy with the tap at half the resistance left
F too weak to keep up (vn 60 to 130 mV short, up to 27.9 us), and a tap at 5 of 41 segments with a
smaller RD, which makes the level's drift over temperature flat, left the 1.95 V points longer (20.4 us
after 1 us low at ss, 1.95 V, 50 C), because there the core wants vn lower when warm. FD and F as lvt
devices lowered the top of the stack and so gave the I/16 copy more headroom at 1.62 V: at tt and 0 C vn's
release error at 1.62 V came within 20 mV of that at 1.95 V instead of 39 mV, but the level rose at every
point and the cold 1.95 V points got longer (19.9 us after 1 us low at ss, 1.95 V, 27 C, RD W 5.6 L 2). This
was not tuned further.

The rest of the supply dependence is in the pull, as the review's item on the release (W19) says. While it
holds, g sits on the MG replica, whose current comes from an L 12 stack with VDD on its gates. What-if
runs with ideal sources, which no product may contain, on the third attempt with the flat tap: the
stack's gates held at 1.62 V at every supply gave 17.3 us for the wake-up and 18.2 us after 1 us low at
worst over the 36 points, with VREF's wake-up peak at 1.08 at most; a fixed replica current of 1.0 or
1.3 uA at every corner gave 18.7 and 19.3 us at worst at eight points, since the stack's corner and
temperature dependence helps. Real versions were tried at eight points and dropped: two copies of I/2 on
vsk beside a weaker stack (the power-down operating point had no solution at ss), and the stack over 200
or 400 kohm (releases 1 to 3 us later, up to 28.4 us). A ZTC-biased diode stack as the clamp held its
level within 1% from 0 to 70 C but moved 0.23 V between 1.62 and 1.95 V (DC sweep, by hand), so it was
not built.

The whole sign-off run of commit fc75a6e (extracted core) meets every wake row but the two already open.
VREF within 1% takes 18.05 us at worst over the 36 points of wake_vref_temperature (ss, 1.8 V, 0 C), against
24.2 us before, and IREF within 2% 14.43 us, against 19.995. The re-wake after 0.3 to 10 us low takes
19.03 us at worst over the 144 cases of rewake_temperature (ss, 1.95 V, 0 C, after 3 us low), against
24.33 us, and the locked rewake row reads the same 19.03 us, against 19.96. Over the 20 samples at ss the
VREF wake-up takes 20.07 us at worst (sample 20 at 1.8 V, in both ranges), against 21.75 us and 22 of the
120 runs before, and VREF peaks at 1.126 times its final value at the nine sign-off points, against 1.645.
The fix is not free everywhere. Where the old pre-charge happened to suit, the wake-up is now longer: the
typical one, tt, 1.8 V, 27 C, from 11.2 to 13.0 us, tt, 1.8 V, 0 C from 8.1 to 12.9 us, ss, 1.62 V, 0 C
from 8.2 to 12.5 us, ff, 1.8 V, 70 C from 7.6 to 13.0 us and ss, 1.62 V, 70 C from 17.7 to 18.0 us. The new stack, its
divider and copies draw only while the pull holds, and the active supply current read 19.268 uA, as before.

Halving the wake bench's 100 ns step (``signoff sim signoff/cuarta.toml wake --corner tt,ss,ff --at
vdd=1.62,1.8,1.95 --at temp=0,27,50,70 --at wake_step=50n --samples 0``, commit fc75a6e) moved no figure of
the 36 points by more than 1.32%, except IREF in the 1 uA range at ff, 1.95 V, 50 C, which read 4.96, 4.86
and 4.25 us at 100, 50 and 25 ns: there IREF runs along the edge of its 2% band, so its last exit moves
with small changes of the waveform. That figure is far below the limit, the larger 4 uA figure beside it
moved 1.3%, and no document quotes it. The re-wake at its six worst points (ss at 1.8 and 1.95 V, 0 and 27
C, ss and tt at 1.62 V, 70 C) moved by 0.14% at most at 50 ns. The worst mismatch sample (ss, 1.8 V, sample 20) read 20.073 us at 100 ns
and 20.077 us at 50 ns, and sample 28 of the 100 at tt 20.71 us at both (their run folders, by hand with
signoff's start-up file). The harness figures of the attempts and the
what-if runs were not checked at half the step; they rank variants and are held against no limit.
