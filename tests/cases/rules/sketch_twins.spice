* sketch_twins  Two NMOS devices on the same three nets, for sketched rows

.subckt sketch_twins DA GA S VSS
XMA DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1
XMC DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1
.ends
