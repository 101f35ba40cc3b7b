bench that sets its own method
v1 a 0 1
r1 a 0 1k
.control
option method=trap
op
.endc
.end
