* hcrc_mirror_n  High compliance regulated cascode NMOS mirror with its OTA

* Every row end and every diffusion break holds a dummy with its gate on the
* off rail and both diffusions on the net that it abuts. XDM (mirror row) and
* XDC (cascode row) sit on X, XDY on Y, XDN on the diode of the OTA load, and
* XDP1, XDP2 and XDB on DIODE, GATE and IBP in the OTA's row. LVS keeps them,
* because their gates are not on their diffusions' net.
.subckt hcrc_mirror_n IN OUT IBP VDD VSS
XM1  X     IN    VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=1  L=8 nf=2
XM2  Y     IN    VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=1  L=8 nf=2
XM3  IN    IN    X    VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=1 nf=8
XM4  OUT   GATE  Y    VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=1 nf=8
XP1  DIODE X     TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=1  L=4 nf=2
XP2  GATE  Y     TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=1  L=4 nf=2
XN1  DIODE DIODE VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=1  L=4 nf=2
XN2  GATE  DIODE VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=1  L=4 nf=2
XB   IBP   IBP   VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=1  L=4 nf=2
XT   TAIL  IBP   VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=1  L=4 nf=2
XDM  X     VSS   X     VSS sky130_fd_pr__nfet_01v8_lvt W=1  L=8 nf=2
XDC  X     VSS   X     VSS sky130_fd_pr__nfet_01v8_lvt W=18 L=1 nf=6
XDY  Y     VSS   Y     VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=1 nf=4
XDN  DIODE VSS   DIODE VSS sky130_fd_pr__nfet_01v8_lvt W=1  L=4 nf=2
XDP1 DIODE VDD   DIODE VDD sky130_fd_pr__pfet_01v8_lvt W=1  L=4 nf=2
XDP2 GATE  VDD   GATE  VDD sky130_fd_pr__pfet_01v8_lvt W=1  L=4 nf=2
XDB  IBP   VDD   IBP   VDD sky130_fd_pr__pfet_01v8_lvt W=1  L=4 nf=2
.ends
