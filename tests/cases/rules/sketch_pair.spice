* sketch_pair  Two NMOS devices of four fingers on one source, for sketched rows

.subckt sketch_pair DA DB GA GB S VSS
XMA DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=4
XMB DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=4
.ends
