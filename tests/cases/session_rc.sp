* RC step for the session tests: a 1 V step through 1 kohm into 1 nF
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.end
