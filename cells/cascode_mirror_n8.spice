* cascode_mirror_n8  1:8 NMOS low-voltage cascode mirror of one-finger units

* MI and MO mirror IN, and MCI and MCO are their cascodes, biased from VCAS.
* Each unit is one finger, so MI takes two units, one in each half of its row,
* and MO and MCO are written as eight copies of MI and MCI.
* The diffusion breaks at the input units and the row ends hold dummies with
* their gates on VSS: XDM on MID_IN in the mirror row, and XDO on MID_OUT,
* XDI on MID_IN and XDN on IN in the cascode row. The mirror row's other
* dummies sit wholly on VSS, so LVS drops them.
.subckt cascode_mirror_n8 IN OUT VCAS VSS
XMI  MID_IN  IN   VSS     VSS sky130_fd_pr__nfet_01v8_lvt W=4.78 L=0.35 nf=2
XMO  MID_OUT IN   VSS     VSS sky130_fd_pr__nfet_01v8_lvt W=4.78 L=0.35 nf=2 m=8
XMCI IN      VCAS MID_IN  VSS sky130_fd_pr__nfet_01v8_lvt W=6.4  L=0.35 nf=2
XMCO OUT     VCAS MID_OUT VSS sky130_fd_pr__nfet_01v8_lvt W=6.4  L=0.35 nf=2 m=8
XDM  MID_IN  VSS  MID_IN  VSS sky130_fd_pr__nfet_01v8_lvt W=4.78 L=0.35 nf=2
XDO  MID_OUT VSS  MID_OUT VSS sky130_fd_pr__nfet_01v8_lvt W=19.2 L=0.35 nf=6
XDI  MID_IN  VSS  MID_IN  VSS sky130_fd_pr__nfet_01v8_lvt W=6.4  L=0.35 nf=2
XDN  IN      VSS  IN      VSS sky130_fd_pr__nfet_01v8_lvt W=6.4  L=0.35 nf=2
.ends
