* translinear_core  Loop devices M1 to M4 and M1P to M4P of the integrator

* M1P to M4P are the primed devices of the second loop. Every terminal is a
* port, and every body is VSS, the guard ring. Every unit is its own island
* of diffusion, ended on both sides by a dummy with its gate on VSS, so each
* device has four dummies on its source: XD1 to XD4P.
.subckt translinear_core D1 G1 S1 D2 G2 S2 D3 G3 S3 D4 G4 S4
+ D1P G1P S1P D2P G2P S2P D3P G3P S3P D4P G4P S4P VSS
XM1  D1  G1  S1  VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XM2  D2  G2  S2  VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XM3  D3  G3  S3  VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XM4  D4  G4  S4  VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XM1P D1P G1P S1P VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XM2P D2P G2P S2P VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XM3P D3P G3P S3P VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XM4P D4P G4P S4P VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XD1  S1  VSS S1  VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XD2  S2  VSS S2  VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XD3  S3  VSS S3  VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XD4  S4  VSS S4  VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XD1P S1P VSS S1P VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XD2P S2P VSS S2P VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XD3P S3P VSS S3P VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XD4P S4P VSS S4P VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
.ends
