* RC with an instance of a subcircuit that does not exist

V1 in 0 1
R1 in out 1k
C1 out 0 1n
X1 out 0 missing_cell

.end
