bench that loosens reltol on a continuation line
v1 a 0 1
r1 a 0 1k
.options abstol=1e-15
+ reltol = 1e-3
.op
.end
