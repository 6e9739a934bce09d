* garbled  row_end_drain with a length left empty

.subckt row_end_drain A B
XMA A B sky130_fd_pr__nfet_01v8_lvt W=1 L=
.ends
