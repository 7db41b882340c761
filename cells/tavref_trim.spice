* tavref_trim: 16-to-1 transmission-gate tree from the string taps to VSEL
.subckt tavref_trim VDDA VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 C0 C1 C2 C3 VSEL

* SELECT RAIL
* The local inverters and every PMOS well of the tree sit on VDDT, VDDA through 1 Mohm with
* 1 pF to VSS (1 us). On VDDA, the wells' junctions and the off gates coupled a supply edge into
* the 300 kohm taps: in a 0.8 V/us dip to 1.5 V they made 2.5 points of a 9% V_REF peak at
* ff_hot. The tree and its inverters draw only leakage, so VDDT sits within 1.1 mV of VDDA
* (trim bench's operating point at 27 C, tt, ss_cold and ff_hot).
* The device models carry no n-well capacitance to the substrate; the extraction does, at
* Magic's 120 aF/um2 over the row's 674 um2 of well (81 fF).
xrt1 VDDA rt1 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrt2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrt3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrt4 rt3 rt4 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrt5 rt4 rt5 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrt6 rt5 rt6 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrt7 rt6 rt7 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrt8 rt7 rt8 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrt9 rt8 rt9 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrt10 rt9 VDDT VSS sky130_fd_pr__res_high_po w=0.69 l=200
xct VDDT VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* LOCAL INVERTERS
* L 0.5: at L 0.15 the off PMOS of an inverter leaks 45 nA at ff_hot, a pA at L 0.5.
xi0p C0B C0 VDDT VDDT sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n C0B C0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p C1B C1 VDDT VDDT sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n C1B C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p C2B C2 VDDT VDDT sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n C2B C2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p C3B C3 VDDT VDDT sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n C3B C3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Every gate below is one unit: NMOS 1/0.15 and PMOS 8/0.15 in two fingers.
* At the taps (1.11 to 1.30 V) the NMOS is nearly off at 1.7 V and the PMOS carries the gate:
* four in series give 7 to 16 kohm at ss_cold. L 0.15 gives the PMOS its lowest threshold.
* Each off device has its gate 0.6 V or more beyond its source, so the tree leaks about 30 pA.

* LEVEL C0 (even tap at C0 = 0)
xt0n T0 C0B PAIR0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0p T0 C0 PAIR0 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt1n T1 C0 PAIR0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1p T1 C0B PAIR0 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt2n T2 C0B PAIR1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2p T2 C0 PAIR1 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt3n T3 C0 PAIR1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3p T3 C0B PAIR1 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt4n T4 C0B PAIR2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4p T4 C0 PAIR2 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt5n T5 C0 PAIR2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt5p T5 C0B PAIR2 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt6n T6 C0B PAIR3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt6p T6 C0 PAIR3 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt7n T7 C0 PAIR3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt7p T7 C0B PAIR3 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt8n T8 C0B PAIR4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt8p T8 C0 PAIR4 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt9n T9 C0 PAIR4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt9p T9 C0B PAIR4 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt10n T10 C0B PAIR5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt10p T10 C0 PAIR5 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt11n T11 C0 PAIR5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt11p T11 C0B PAIR5 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt12n T12 C0B PAIR6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt12p T12 C0 PAIR6 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt13n T13 C0 PAIR6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt13p T13 C0B PAIR6 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt14n T14 C0B PAIR7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt14p T14 C0 PAIR7 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt15n T15 C0 PAIR7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt15p T15 C0B PAIR7 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* LEVEL C1
xpair0n PAIR0 C1B QUAD0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair0p PAIR0 C1 QUAD0 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpair1n PAIR1 C1 QUAD0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair1p PAIR1 C1B QUAD0 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpair2n PAIR2 C1B QUAD1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair2p PAIR2 C1 QUAD1 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpair3n PAIR3 C1 QUAD1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair3p PAIR3 C1B QUAD1 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpair4n PAIR4 C1B QUAD2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair4p PAIR4 C1 QUAD2 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpair5n PAIR5 C1 QUAD2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair5p PAIR5 C1B QUAD2 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpair6n PAIR6 C1B QUAD3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair6p PAIR6 C1 QUAD3 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpair7n PAIR7 C1 QUAD3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair7p PAIR7 C1B QUAD3 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* LEVEL C2
xquad0n QUAD0 C2B HALF0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquad0p QUAD0 C2 HALF0 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xquad1n QUAD1 C2 HALF0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquad1p QUAD1 C2B HALF0 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xquad2n QUAD2 C2B HALF1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquad2p QUAD2 C2 HALF1 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xquad3n QUAD3 C2 HALF1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquad3p QUAD3 C2B HALF1 VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* LEVEL C3
xhalf0n HALF0 C3B VSEL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf0p HALF0 C3 VSEL VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xhalf1n HALF1 C3 VSEL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf1p HALF1 C3B VSEL VDDT sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends tavref_trim
