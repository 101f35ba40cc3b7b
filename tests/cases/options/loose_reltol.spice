.options method=gear reltol=1e-3
