deck that places a block inside a subcircuit of its own
.subckt wrapper A B
xone A B 0 joint
.ends
xwrap supply mid wrapper
.control
foreach node xwrap.xone.J1
end
.endc
.end
