* a kit device that the lister has no terminal rule for
.subckt unknown_device A B SUB
XQ1 A B SUB sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends
