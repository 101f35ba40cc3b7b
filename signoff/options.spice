* every configuration, cace template and the plain ngspice header load this, so no deck sets its own
.options method=gear reltol=1e-4
