.options method=gear reltol=1e-4
.options abstol=1e-15
