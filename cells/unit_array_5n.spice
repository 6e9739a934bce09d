* unit_array_5n  Five NMOS unit sinks, one finger in each half

* Each unit has two fingers, one in each row, so a half has a source on one
* side and its drain on the other. Every dummy of the layout has its drain,
* gate and source on VSS, so LVS drops them and they are not written here.
.subckt unit_array_5n G VSS D1 D2 D3 D4 D5
XU1 D1 G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6.02 L=0.35 nf=2
XU2 D2 G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6.02 L=0.35 nf=2
XU3 D3 G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6.02 L=0.35 nf=2
XU4 D4 G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6.02 L=0.35 nf=2
XU5 D5 G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6.02 L=0.35 nf=2
.ends
