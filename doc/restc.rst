Resistor temperature coefficient
================================

The current reference needs a resistor whose TC is known, so ``benches/restc.sp``
measures it for the res_high_po segment shapes we might draw. Each candidate carries
1 uA with its bulk at ground, and the bench prints the box-method TC over 0 to 70 C
(eight points, 10 C apart), the slope at 27 C relative to R(27 C) and R(27 C). The
figures below come from ``make restc``, which runs the deck in ngspice 45 with the kit's
tt section loaded, so they are the kit's tt models on schematic devices.

=========================  ===========  ==============  ===============
Candidate                  R(27 C) ohm  TC 27 C ppm/K   TC box ppm/C
=========================  ===========  ==============  ===============
highpo_w1p00_l40           13372.8      496.1           512.8
highpo_w1p00_l32           10774.2      493.4           510.0
highpo_w0p69_l27p5         13477.5      492.0           508.6
highpo_w1p41_l57           13405.4      499.1           515.9
highpo_w2p00_l81           13349.5      501.4           518.2
string10_w1p00_l40         133728       496.1           512.8
=========================  ===========  ==============  ===============

The kit models a segment as one head of 345.8 ohm/sq over a width of W + 0.155 um,
with no TC, in series with a body of 325 ohm/sq over (L + 0.247) um by (W - 0.001) um,
whose tc1 is 514 ppm/K and tc2 is 1.22 ppm/K^2 about 30 C. For W 1 um and L 40 um
that is 299.5 ohm of head and 13093 ohm of body at 30 C, so the head is 2.2% of the
segment. The body alone falls by 3 x 514 - 9 x 1.22 = 1531 ppm from 30 C to 27 C,
which gives R(27 C) = 299.5 + 13093 x 0.998469 = 13372.8 ohm. Its slope there is
514 - 2 x 3 x 1.22 = 506.7 ppm/K of the body, or 496.1 ppm/K of the whole segment.
Over the eight points the body goes from 0.985678 (0 C) to 1.022512 (70 C) of its
30 C value with a mean of 1.003241, so the box TC is 13093 x 0.036834 / (13435 x 70)
= 512.8 ppm/C. Both match the printed figures to the last digit shown. The wider
shapes have relatively smaller heads and so come closer to the body's own TC, and a
string of ten segments has the TC of one segment because the heads scale with it.

The core's strings use the W 1 um L 32 um segment, 493 ppm/K at 27 C. Its resistor ratios were then set
by temperature sweeps of the core itself (``doc/failures.rst``), which take this figure and the
curvature of both the resistor and the PNPs into account at once.
