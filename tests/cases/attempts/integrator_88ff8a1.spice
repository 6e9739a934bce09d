* Device lines of the integrator schematic at commit 88ff8a1, the output of
* git show 88ff8a1:blocks/integrator/integrator.spice | grep '^X'
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XSB1 IBIAS EN NB VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1
XSB2 NB ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
XMNP PB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=1 nf=1
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 nf=1
XSPB PB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1
XPD VG PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 nf=1
XMD VG VG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.6 nf=1
XPF DF PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1
XMF DF VG VREF VSS sky130_fd_pr__nfet_01v8_lvt W=55 L=1 nf=4
XMFS VREF DF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2
XCF DF VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1
XSV1 VREF ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1
XSV2 VG ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
XM3 INN INN VREF VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XM2 D2 INN B VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=1 nf=8
XM4 D4 A B VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=1 nf=8
XM1 D1 A VREF VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XMS B D4 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
XP4 D4 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
XC4 D4 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
XP2 D2 G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
XF2 VDD D2 G2 VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=0.5 nf=20
XN2 G2 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=2 nf=1
XP2C A G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
XS2 G2 EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1
XP1 D1 G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
XF1 VDD D1 G1 VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=0.5 nf=20
XN1 G1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=2 nf=1
XP1O OUTN G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=6
XS1 G1 EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1
XP1X XD G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
XMXD XD XD VREF VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=4 nf=2
XMXSP AP XD VREF VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=4 nf=2
XNK A NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=2 nf=1
XC A VREF sky130_fd_pr__cap_mim_m3_1 W=52 L=52 MF=1
XSA A ENB IBIAS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 nf=1
XM3P INP INP VREF VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XM2P D2P INP BP VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=1 nf=8
XM4P D4P AP BP VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=1 nf=8
XM1P D1P AP VREF VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4
XMSP BP D4P VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1
XP4P D4P PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
XC4P D4P VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
XP2P D2P G2P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
XF2P VDD D2P G2P VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=0.5 nf=20
XN2P G2P NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=2 nf=1
XP2CP AP G2P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
XS2P G2P EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1
XP1P D1P G1P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
XF1P VDD D1P G1P VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=0.5 nf=20
XN1P G1P NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=2 nf=1
XP1OP OUTP G1P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=6
XS1P G1P EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1
XP1XP XDP G1P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
XMXDP XDP XDP VREF VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=4 nf=2
XMXS A XDP VREF VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=4 nf=2
XNKP AP NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=2 nf=1
XCP AP VREF sky130_fd_pr__cap_mim_m3_1 W=52 L=52 MF=1
XSAP AP ENB IBIAS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 nf=1
