* quad_cc_p  Four matched PMOS sources, common centroid in two rows

* MA to MD share their gate G and source S, and each has its own drain. Every
* unit is one finger, so the diffusion breaks between units of different
* drains. The dummies at the breaks and row ends have their gates on VDD and
* both diffusions on the drain that they abut: four on DA and DD, two on DB
* and DC.
.subckt quad_cc_p DA DB DC DD G S VDD
XMA DA G   S  VDD sky130_fd_pr__pfet_01v8_lvt W=9.44 L=0.35 nf=4
XMB DB G   S  VDD sky130_fd_pr__pfet_01v8_lvt W=9.44 L=0.35 nf=4
XMC DC G   S  VDD sky130_fd_pr__pfet_01v8_lvt W=9.44 L=0.35 nf=4
XMD DD G   S  VDD sky130_fd_pr__pfet_01v8_lvt W=9.44 L=0.35 nf=4
XDA DA VDD DA VDD sky130_fd_pr__pfet_01v8_lvt W=9.44 L=0.35 nf=4
XDB DB VDD DB VDD sky130_fd_pr__pfet_01v8_lvt W=4.72 L=0.35 nf=2
XDC DC VDD DC VDD sky130_fd_pr__pfet_01v8_lvt W=4.72 L=0.35 nf=2
XDD DD VDD DD VDD sky130_fd_pr__pfet_01v8_lvt W=9.44 L=0.35 nf=4
.ends
