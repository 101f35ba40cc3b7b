* .subckt without a device line, must be refused
.subckt garbled_no_device D G S B
.ends
