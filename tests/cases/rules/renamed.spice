* renamed  The pair of row_end_drain under another subcircuit name

.subckt row_end_drain_b DA DB GA GB S VSS
XMA DA GA  S  VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=4
XMB DB GB  S  VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=4
XDA DA VSS DA VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=2
XDB DB VSS DB VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=2
.ends
