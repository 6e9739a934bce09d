* sketch_wide  Two NMOS devices of eight fingers on one source, for sketched rows

.subckt sketch_wide DA DB GA GB S VSS
XMA DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=8
XMB DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=8
.ends
