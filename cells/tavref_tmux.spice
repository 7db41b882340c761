* tavref_tmux: test mux from VD, VPTAT or VREF to VTEST
.subckt tavref_tmux VDDA VSS EN SVD SPTAT SVREF VD VPTAT VREF VTEST

* SELECT GATING
* Each select is ANDed with EN here, so a register left at random loads no node in power-down.
* L 0.5 throughout: an off PMOS at L 0.15 leaks 45 nA at ff_hot.
xgdp1 VDB SVD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdp2 VDB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdn1 VDB SVD GD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdn2 GD EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidp VDON VDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidn VDON VDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

xgpp1 PTATB SPTAT VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpp2 PTATB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpn1 PTATB SPTAT GP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpn2 GP EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipp PTATON PTATB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipn PTATON PTATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

xgrp1 REFB SVREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgrp2 REFB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgrn1 REFB SVREF GR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgrn2 GR EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xirp REFON REFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xirn REFON REFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* V_D SWITCH
* At ss_cold V_d is 0.86 V and the PMOS is off, so the NMOS alone must stay under 10 kohm:
* W/L 30/0.5 gives 2.3 kohm there (6 kohm at 0.90 V). The kit's NMOS threshold falls with
* L, so L 0.5 beats L 0.15 at the same W/L by a factor of four.
xsdn VD VDON VTEST VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xsdp VD VDB VTEST VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VPTAT SWITCH
xspn VPTAT PTATON VTEST VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspp VPTAT PTATB VTEST VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREF SWITCH
* A tester's 100 pF taken straight onto VREF put a pole-zero pair inside the buffer's loop
* (34 deg of margin). Riso (3.6 to 4.4 kohm) keeps that cable a mostly resistive load near
* the crossover; with the switch, at most 5.8 kohm in all, 0.65 mV into 10 Mohm.
* At 1.1 to 1.3 V the PMOS carries the gate: 24/0.15 gives 1.3 kohm at ss_cold, code 0.
xriso VREF VISO VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
xsrn VISO REFON VTEST VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrp VISO REFB VTEST VDDA sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

.ends tavref_tmux
