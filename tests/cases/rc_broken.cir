* RC charge with a missing subcircuit
V1 in 0 PULSE(0 1 0 1n 1n 1 2)
R1 in out 1k
C1 out 0 1n
X1 out 0 no_such_subckt
.end
