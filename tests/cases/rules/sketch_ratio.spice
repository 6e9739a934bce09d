* sketch_ratio  NMOS devices of two and four fingers on one source, for sketched rows

.subckt sketch_ratio DA DB GA GB S VSS
XMA DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=2
XMB DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=4
.ends
