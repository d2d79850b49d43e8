* RC charge from a 1 V step, time constant 1 us at rval = 1k
.param rval=1k
V1 in 0 PULSE(0 1 0 1n 1n 1 2)
R1 in out {rval}
C1 out 0 1n
.end
