deck that quits with exit code 3
r1 a 0 1k
v1 a 0 1
.control
op
quit 3
.endc
.end
