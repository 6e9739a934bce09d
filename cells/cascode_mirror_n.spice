* cascode_mirror_n  1:4 NMOS low-voltage cascode mirror for 10 nA to 100 nA

* MI and MO mirror IN, and MCI and MCO are their cascodes, biased from VCAS.
* MO and MCO are written as four copies of MI and MCI, because the models
* pick different parameters for W=8 nf=8 than for W=2 nf=2, which puts a
* 3 % error into the ss schematic that the drawn fingers do not have.
* The cascode row breaks its diffusion on both sides of MCI, and every break
* and row end holds a dummy with its gate on VSS: XD on the sources of MCO and
* XDI on the sources of MCI. The mirror row is one diffusion, and its dummies
* sit wholly on VSS, so LVS drops them.
.subckt cascode_mirror_n IN OUT VCAS VSS
XMI  MID_IN  IN   VSS     VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=2
XMO  MID_OUT IN   VSS     VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=2 m=4
XMCI IN      VCAS MID_IN  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=2
XMCO OUT     VCAS MID_OUT VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=2 m=4
XD   MID_OUT VSS  MID_OUT VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=4
XDI  MID_IN  VSS  MID_IN  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=2
.ends
