.options method=gear reltol=1e-4 maxord=2
