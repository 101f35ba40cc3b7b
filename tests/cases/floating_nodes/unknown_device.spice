* a kit device without a terminal rule
.subckt unknown_device VDD GND
XQ1 VDD GND GND sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends
