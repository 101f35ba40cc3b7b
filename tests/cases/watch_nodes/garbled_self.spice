* a cell that places itself
.subckt garbled_self A B
xloop A B garbled_self
.ends
