* RC step for the session tests, tau = rval * 1 nF at 27 C

.param rval=1k

* step at 1 ns, edge 1 ps
V1 in 0 PWL(0 0 1n 0 1.001n 1)
* tc1 doubles R at 127 C
R1 in out {rval} tc1=0.01
C1 out 0 1n

.end
