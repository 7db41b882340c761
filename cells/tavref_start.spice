* tavref_start: level-sensed start-up kick on G, core-ready flag and the core's power-down switches
.subckt tavref_start VDDA VSS EN FSTART G NG CR READY ENB

* LOCAL INVERTERS
* L 0.5 throughout the logic: an off PMOS at L 0.15 leaks some 45 nA at ff_hot.
xienp ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xienn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xifp FSB FSTART VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xifn FSB FSTART VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* POWER-DOWN
* G to VDDA turns every copy off; NG to VSS stops the NMOS mirror. Each switch holds its node
* against junction leakage only, so 2/0.5 is ample.
xmpg G EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmng NG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE
* (VDDA - V_GS)/R: V_GS falls as I_PTAT rises with temperature, and both scale as 1/R, so
* the reference stays within about 10% of a fixed share of I_PTAT over the corners.
* 13 units (1.25 Mohm) and two diode units: 0.95 uA at tt.
xmren RA ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrr1 RA rr1 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrr2 rr1 rr2 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrr3 rr2 rr3 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrr4 rr3 rr4 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrr5 rr4 rr5 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrr6 rr5 rr6 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrr7 rr6 rr7 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrr8 rr7 rr8 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrr9 rr8 rr9 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrr10 rr9 rr10 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrr11 rr10 rr11 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrr12 rr11 rr12 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrr13 rr12 RD VSS sky130_fd_pr__res_high_po w=0.69 l=200
xmrd1 RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrd2 RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrs RP RD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrp RP RP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* xmrpu holds the source off in power-down.
xmrpu RP EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc X RP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LEVEL SENSE
* An uncascoded eighth of M1 on G reads the core's current at once from G's own level, without
* waiting for the NMOS mirror; three times it is drawn from X. The source (0.48 uA at tt) is
* 0.54 of that at the working point, so the kick fades out with the core at about half of
* I_PTAT, and in steady state the sense can sink 1.65 to 2.16 times the source (tt, ss_cold,
* ff_hot and the crossings). With four units the kick ended at 0.4 of I_PTAT, and with the
* degenerated NMOS mirror the core's own last approach took the wake to 7.4 us at ss_cold.
xmgc GD G VDDA VDDA sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmgd GD GD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgs1 X GD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgs2 X GD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgs3 X GD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KICK
* What the sense leaves of the source runs in the diode on X, and MS sinks twenty times it
* from G: up to about 11 uA at tt, fading as the core's current approaches the trip, so G never
* passes its working level. The kick acts on G, not on the cascode gates VC: a fast step on
* VC dragged the cascodes' sources, N2, NG and VD below VSS through their gates.
xmxd X X XS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xmxc clamps X low in power-down.
xmxc X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms G X KS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* MS's source runs to VSS through one short unit (1.0 kohm), so MS's current reads as V(KS): the
* 20 nA allowed after wake gives 20 uV, twenty times ngspice's node tolerance. Alone, that unit
* took 21% off the kick's peak and 0.4 us onto the wake at tt; the diode's source on twenty
* times it (20 kohm) keeps the 20:1 ratio, and the peak within 4%.
xks KS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=1
xkx XS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41

* DIP CLAMP
* G carries some 25 pF of PMOS gates to VDDA, so a fast supply dip drags it below VSS (-0.43 V
* at ss_cold, 1.7 to 0.6 V in 0.5 us) and MS's n+ drain conducts. NG holds its level on the NMOS
* mirror's gates through the dip, so an NMOS from VDDA with its gate on NG catches G near
* NG - V_T. In operation G sits above NG - V_T by 0.35 V or more and the clamp is off, but its
* subthreshold current flows into M1's branch and moves with VDDA, as G does, a supply term in the
* mirror's ratio; it is largest at fast devices, 85 C and 1.7 V, where G sits lowest: 20 pA at
* W 5 (the device alone at that operating point's terminal voltages). W 5 still holds G at
* -0.023 V or above in a dip to 0.6 V (brownout deck, ss_cold).
xmgk VDDA NG G VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CORE READY
* The bias block's sense copy CR (a quarter of I_PTAT through the copies' own cascoded path)
* against two quarter-width copies of the reference diode RD: READY rises once the core delivers
* about half of I_PTAT (the copy is 2 to 2.6 times the reference in steady state) and falls when
* a dip stops it. xmcrd holds CR low in power-down.
* The reference's gate RG follows RD through 1.9 Mohm and 0.4 pF (0.75 us). With the gate on RD
* the reference fell with VDDA as fast as the copy, CR stayed high through a 1 us dip to 1.0 V,
* and READY fell only as the supply came back, after the drive had pushed VREF 8% up (ff_hot).
* Now READY falls 0.5 us into that dip. A larger capacitor slowed RD, and with it the kick's
* reference, at wake. W 0.35, the kit's narrowest poly, gives the 1.9 Mohm in ten 200 um units.
xrg1 RD rg1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrg2 rg1 rg2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrg3 rg2 rg3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrg4 rg3 rg4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrg5 rg4 rg5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrg6 rg5 rg6 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrg7 rg6 rg7 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrg8 rg7 rg8 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrg9 rg8 rg9 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrg10 rg9 RG VSS sky130_fd_pr__res_high_po w=0.35 l=200
xcg RG VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* Two units of copy and of reference: the doubled difference current turns CR over twice as fast.
xmcrr1 CR RG VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmcrr2 CR RG VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmcrd CR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmci1p CRB CR VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmci1n CRB CR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmci2p READY CRB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmci2n READY CRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FORCE
* FSTART pulls G low beside MS, and only while EN is high: FON = NOR(FSB, ENB). The 0.42/2
* switch sinks about 18 uA at tt, twice MS's full kick, and the core runs near ten times I_PTAT
* while it is held.
* ENB's PMOS sits on top, so in operation (EN high, FSTART low) it holds FN1 at VDDA. With FSB's
* on top, FN1 sat between two off devices at a level set by leakage (0.53 to 0.78 V over the
* corners), still drifting 300 us into a transient.
xmfp1 FN1 ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfp2 FON FSB FN1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfn1 FON FSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmfn2 FON ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf G FON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tavref_start
