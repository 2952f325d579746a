restc: temperature coefficient of res_high_po segment shapes, 0 to 70 C

* 1 uA into each candidate, bulk to ground
* similar resistance, about 13.4 kohm a segment
I1 0 highpo_w1p00_l40 DC 1u
XR1 highpo_w1p00_l40 0 0 sky130_fd_pr__res_high_po w=1 l=40

I2 0 highpo_w1p00_l32 DC 1u
XR2 highpo_w1p00_l32 0 0 sky130_fd_pr__res_high_po w=1 l=32

I3 0 highpo_w0p69_l27p5 DC 1u
XR3 highpo_w0p69_l27p5 0 0 sky130_fd_pr__res_high_po w=0.69 l=27.5

I4 0 highpo_w1p41_l57 DC 1u
XR4 highpo_w1p41_l57 0 0 sky130_fd_pr__res_high_po w=1.41 l=57

I5 0 highpo_w2p00_l81 DC 1u
XR5 highpo_w2p00_l81 0 0 sky130_fd_pr__res_high_po w=2 l=81

* ten W 1 L 40 segments in series
I6 0 string10_w1p00_l40 DC 1u
XS1 string10_w1p00_l40 s1 0 sky130_fd_pr__res_high_po w=1 l=40
XS2 s1 s2 0 sky130_fd_pr__res_high_po w=1 l=40
XS3 s2 s3 0 sky130_fd_pr__res_high_po w=1 l=40
XS4 s3 s4 0 sky130_fd_pr__res_high_po w=1 l=40
XS5 s4 s5 0 sky130_fd_pr__res_high_po w=1 l=40
XS6 s5 s6 0 sky130_fd_pr__res_high_po w=1 l=40
XS7 s6 s7 0 sky130_fd_pr__res_high_po w=1 l=40
XS8 s7 s8 0 sky130_fd_pr__res_high_po w=1 l=40
XS9 s8 s9 0 sky130_fd_pr__res_high_po w=1 l=40
XS10 s9 0 0 sky130_fd_pr__res_high_po w=1 l=40

.control
set num_threads=1
let ibias = 1e-6

* slope at 27 C, central difference over 26 to 28 C
dc temp 26 28 1
foreach name highpo_w1p00_l40 highpo_w1p00_l32 highpo_w0p69_l27p5 highpo_w1p41_l57 highpo_w2p00_l81 string10_w1p00_l40
  let r = v($name)/ibias
  let r27 = r[1]
  let tc27 = (r[2]-r[0])/(2*r27)*1e6
  echo r27_{$name}_ohm = $&r27
  echo tc27_{$name}_ppm = $&tc27
end

* box method over 0 to 70 C
dc temp 0 70 10
foreach name highpo_w1p00_l40 highpo_w1p00_l32 highpo_w0p69_l27p5 highpo_w1p41_l57 highpo_w2p00_l81 string10_w1p00_l40
  let r = v($name)/ibias
  let tc = (vecmax(r)-vecmin(r))/(mean(r)*70)*1e6
  echo tc_{$name}_ppm = $&tc
end
.endc

.end
