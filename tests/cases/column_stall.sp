* run that waits on a shell command and uses no CPU, as a stalled cosimulation does
v1 a 0 1
r1 a 0 1k
.control
shell sleep 3
op
print v(a)
.endc
.end
