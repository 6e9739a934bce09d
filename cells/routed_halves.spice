* routed_halves  Two mirrored halves joined by the router

* Each half holds a 1:1 PMOS mirror (P1, P2), an NMOS common-centroid pair
* (MA, MB) and a MIM capacitor C. The primed half is the mirror image of the
* other about the cell's vertical axis. A is the drain of P2, the diode MA and
* the top of C, and it gates MBP in the other half; AP is its twin, so A and
* AP cross the axis. Each row ends in a dummy whose gate, source and drain
* are all on the row's rail: XDP1 to XDP2P on VDD and XDN1 to XDN2P on VSS.
.subckt routed_halves IN OUT A INP OUTP AP VDD VSS
XP1   IN   IN   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=4
XP2   A    IN   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=4
XMA   A    A    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=4
XMB   OUT  AP   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=4
XC    A    VSS  sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XP1P  INP  INP  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=4
XP2P  AP   INP  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=4
XMAP  AP   AP   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=4
XMBP  OUTP A    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=4
XCP   AP   VSS  sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XDP1  VDD  VDD  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1
XDP2  VDD  VDD  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1
XDN1  VSS  VSS  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
XDN2  VSS  VSS  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
XDP1P VDD  VDD  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1
XDP2P VDD  VDD  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1
XDN1P VSS  VSS  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
XDN2P VSS  VSS  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
.ends
