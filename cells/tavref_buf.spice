* tavref_buf: two-stage Miller OTA follower driving VREF
.subckt tavref_buf VDDA VSS EN CHOP READY IB VSEL FB VREF

* LOCAL INVERTER
xminvp ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT HOLD
* HOLD = NAND(EN, READY), RUN its complement. Until the start-up reports the core running, the
* output stage stays as in power-down while the bias comes up: OUT1 and Cc's plate at VDDA, Cc
* cut, VREF pulled low. After a dip to 0.6 V, IB's node had kept its charge, the bias detector
* below saw IB up, and OUT1, held to VREF by Cc, lagged the supply on its way back: the drive
* turned fully on and VREF peaked 22% (ss_cold) to 38% (ff_hot) over its settled value.
xmhp1 HOLD EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp2 HOLD READY VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhn1 HOLD EN HN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhn2 HN READY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrunp RUN HOLD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrunn RUN HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS
* IB enters the diode through Rn (376 kohm), so IB sits 0.4 V above NB and biases the NMOS
* cascodes: the loads keep 0.13 V above V_DSsat at ff_hot, 0.15 V at ss_cold.
xrn1 IB rn1 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrn2 rn1 rn2 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrn3 rn2 rn3 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrn4 rn3 NB VSS sky130_fd_pr__res_high_po w=0.69 l=200
xmbias NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Two units (2.1 uA) pull VBP, about 2 pF of PMOS gates, to its level 0.6 us after wake at
* ss_cold; one unit took 1 us.
* Rp drops 0.2 V, which puts the folding nodes near VDDA - 0.4 V.
xmbiasn1 VCP NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbiasn2 VCP NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp VBP VCP VSS sky130_fd_pr__res_high_po w=0.69 l=200
* VBP is left on its diode in power-down (0.4 to 0.7 V below VDDA, every PMOS off), so it has
* less to fall at wake than from VDDA.
xmbiasp1 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.2 l=10 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmbiasp2 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.2 l=10 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* TAIL
* The tail copies VBP, not NB, so it never outruns the top sources while VBP settles: a tail
* on NB emptied the folding nodes at wake, and the pair's channel charge then kicked VSEL 0.2 V.
xmtailp NT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.2 l=10 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmtailn NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail1 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail2 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CHOPPER PHASES
* CHOP reaches the phases only through CK = CHOP and EN, so in power-down they rest in phase 1
* and nothing toggles. Each NOR waits for the other phase's buffered output: the dead time is a
* NOR and two inverters, a few ns.
xmckp1 CKB CHOP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmckp2 CKB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmckn1 CKB CHOP CKN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmckn2 CKN EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmckip CK CKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmckin CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* N1 = NOR(CK, P2), N2 = NOR(CKB, P1)
xmn1p1 N1A CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1p2 N1 P2 N1A VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1n1 N1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn1n2 N1 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn2p1 N2A CKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2p2 N2 P1 N2A VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2n1 N2 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn2n2 N2 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* P1B and P2B drive the PMOS switches, P1 and P2 the NMOS ones
xmp1bp P1B N1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1bn P1B N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp1p P1 P1B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1n P1 P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp2bp P2B N2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2bn P2B N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp2p P2 P2B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2n P2 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT CHOPPER
* Low-threshold PMOS: at VSEL 1.1 V the core PMOS gives 40 kohm at ss_cold (W 1) and an NMOS is
* off. Minimum width: 29 kohm, a pole near 19 MHz with the pair's 0.29 pF of gate, and a third
* of the charge that W 1 kicked into VREF at each edge (0.5 mV).
xmci1a G1 P1B VSEL VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmci1b G2 P1B FB VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmci2a G1 P2B FB VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmci2b G2 P2B VSEL VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT PAIR
* 64 um2 a side: sigma(Vth) 0.42 mV. Moderate inversion at 1 uA; the folded drains leave
* V_DS - V_DSsat of 0.81 V at ss_cold, code 15.
xmpair1 FOLD1 G1 TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmpair2 FOLD2 G2 TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* TOP SOURCES
* W 4 against the diode's 3.2: each side carries 1.2 times the tail, so slewing never empties
* a folding node. At a fixed area the offset share falls as 1/L: L 10 gives 0.32 mV each.
xmtop1a FOLD1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtop1b FOLD1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtop2a FOLD2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtop2b FOLD2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT CHOPPER
* Between the folding nodes and the cascodes' sources, 1.4 V: PMOS with V_SG near 1.4 V,
* 5 to 8 kohm over the corners against the cascodes' 1/gm of 40 kohm.
xmco1a SF1 P1B FOLD1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmco1b SF2 P1B FOLD2 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmco2a SF2 P2B FOLD1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmco2b SF1 P2B FOLD2 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS CASCODES
* Wide and short, in weak inversion: their V_SG stays below the diode's and leaves the top
* sources 0.13 V above V_DSsat at ss_cold.
xmfold1 OUT1 VCP SF1 VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmfold2 MIRROR VCP SF2 VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* NMOS CASCODE MIRROR
xmcasc1 OUT1 IB LOAD1 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcasc2 MIRROR IB LOAD2 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 12.6 um2, long and narrow: 0.33 mV of offset each. A larger area (W 3, L 15) put the mirror
* pole inside the loop and cost 10 degrees of margin.
xmload1 LD1 MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=10.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmload2 LD2 MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=10.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* LOAD CHOPPER
* The loads share their gate, so swapping their drains under the cascodes chops their offset
* (sigma 0.47 mV) with the pair's. NMOS at 0.44 V: 3 to 5 kohm, 6 mV off the loads' headroom.
xmcl1a LOAD1 P1 LD1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcl1b LOAD2 P1 LD2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcl2a LOAD2 P2 LD1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcl2b LOAD1 P2 LD2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SECOND STAGE
* W/L 120 holds 5.5 uA in moderate inversion: gm 95 uS with only 0.11 pF on OUT1.
xmdrive VREF OUT1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* Five units: the second pole (gm over the 5 pF load) falls near the crossover, where Rz's
* zero cancels it.
xmsink1 VREF NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsink2 VREF NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsink3 VREF NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsink4 VREF NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsink5 VREF NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MILLER COMPENSATION
* Rz (fourteen units, 70 kohm, plus 3 to 17 kohm of switch) sets that zero. The two track over
* corners: the drive's gm follows I_PTAT, which scales as 1/R of the core's resistor. With the
* chopper and the ripple loop's sense pair on VREF, ten units left 50.2 deg at ss_cold with low R
* and C; fourteen give 57.3 there and 62.3 to 68.4 deg at the three corners.
xrz1 OUT1 rz1 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrz2 rz1 rz2 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrz3 rz2 rz3 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrz4 rz3 rz4 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrz5 rz4 rz5 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrz6 rz5 rz6 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrz7 rz6 rz7 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrz8 rz7 rz8 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrz9 rz8 rz9 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrz10 rz9 rz10 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrz11 rz10 rz11 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrz12 rz11 rz12 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrz13 rz12 rz13 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrz14 rz13 NULLING VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
* Cc's plate is held at VDDA with OUT1 in power-down and hold, so closing the switch moves no
* charge, and VREF stays low until IB biases the first stage. With the plate at VSS, OUT1 fell
* to 0.5 to 0.7 V within 20 ns of EN, and VREF jumped to 0.9 V (1.2 V at ff_hot) before the
* core ran. The plate now slews about 1 V before VREF moves, 1 us at ss_cold. L 0.5: at L 0.15
* the off NMOS leaked 75 nA at ff_hot with the plate at VSS.
xmzn NULLING RUN ZERO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmzp NULLING HOLD ZERO VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.35 pF: the tail current over Cc slews VREF at about 1 V/us at ss_cold.
xcc VREF ZERO sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* SUPPLY FEEDFORWARD
* Cc holds OUT1 to VREF, so on a supply edge the drive's V_SG follows VDDA until the first stage
* has moved Cc's charge: a 0.8 V/us edge put VREF 3.3% over VSEL at ff_hot. Cff (1.8 pF) puts
* about that charge into LOAD1, and the cascode passes it to OUT1. Cff straight on LOAD1 put a
* pole in the mirror's path (13 deg of margin lost); behind Rff (96 kohm) it costs 0 to 4 deg.
xcff VDDA FF sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrff FF LOAD1 VSS sky130_fd_pr__res_high_po w=0.69 l=200
* xmffk catches FF near VSS on a deep falling edge, which dragged LOAD1 and OUT1 to -0.26 V. In
* operation it is off: V_GS 0.25 to 0.27 V, 10 pA into LOAD1 (trim bench's operating point at
* 27 C, at the tt, ss_cold and ff_hot supplies and processes).
* xmffq empties Cff while the bias detector reports no bias: after a 1 us supply ramp its charge
* held the cascode off and V_REF settled 1.6 us later at ss_cold. At 1/0.5 it empties 1.8 pF in
* far less than the bias takes to come up, and leaks under 0.3 pA when off.
xmffk VDDA NB FF VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmffq FF Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DEMODULATOR PHASES
* The loop takes about 150 ns to carry VREF from one phase's offset to the other's. Clocked with
* the main choppers, the demodulator at 1 MHz read half of each half period on the wrong sign and
* settled with 1.4 mV of ripple left, so its phases follow CK through an RC of the kit's poly and
* MIM (750 kohm, 0.25 pF: 150 ns at tt, 120 to 200 ns over the corners), which tracks the loop's
* own R and C. A starved inverter on VBP and NB did the same but kicked VBP by 13 mV at each edge
* and VREF by 1.5 mV.
* Each phase ends on a rising edge delayed by its own RC cell and falls back at once (the NMOS
* across the capacitor), so both ends see the same delay whatever the inverters' threshold. One
* RC for both edges gave 130 and 270 ns at ss_cold: a 36% duty on the demodulator, which left
* 28% of the sense pair's offset unchopped and 1 mV of ripple. With 1 pF in each cell their
* charge cost 3.6 uA at 1 MHz.
xrdl1 CK rdl1 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrdl2 rdl1 rdl2 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrdl3 rdl2 rdl3 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrdl4 rdl3 rdl4 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrdl5 rdl4 rdl5 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrdl6 rdl5 rdl6 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrdl7 rdl6 rdl7 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrdl8 rdl7 CKR VSS sky130_fd_pr__res_high_po w=0.69 l=200
xcdl CKR VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xmdr CKR CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdip CKRB CKR VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdin CKRB CKR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdjp CKD CKRB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdjn CKD CKRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdm1 CKB rdm1 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrdm2 rdm1 rdm2 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrdm3 rdm2 rdm3 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrdm4 rdm3 rdm4 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrdm5 rdm4 rdm5 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrdm6 rdm5 rdm6 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrdm7 rdm6 rdm7 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrdm8 rdm7 CKBR VSS sky130_fd_pr__res_high_po w=0.69 l=200
xcdm CKBR VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xmdm CKBR CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdkp CKBRB CKBR VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdkn CKBRB CKBR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdlp CKBD CKBRB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdln CKBD CKBRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* R1 = NOR(CKD, Q2), R2 = NOR(CKBD, Q1)
xmr1p1 R1A CKD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1p2 R1 Q2 R1A VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1n1 R1 CKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr1n2 R1 Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr2p1 R2A CKBD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2p2 R2 Q1 R2A VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2n1 R2 CKBD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr2n2 R2 Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmq1bp Q1B R1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq1bn Q1B R1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmq1p Q1 Q1B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq1n Q1 Q1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmq2bp Q2B R2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq2bn Q2B R2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmq2p Q2 Q2B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq2n Q2 Q2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RIPPLE REDUCTION LOOP
* The loop follows CHOP within each half period, so the chopped offset makes VSEL - FB a square
* wave. A sense pair on VSEL and FB, chopped at its output, demodulates it into the integrator
* (INT against VI), and the correction pair puts the DC that cancels the offset into the folding
* nodes, between the choppers. The sense side's own offset reaches the integrator as a square
* wave and leaves a triangle of Vos * T/2 / tau, tau near 15 us. With CHOP held the loop servoes
* VREF to the sense side's offset instead of the main pair's.
* sense pair, 0.58 uA: 192 um2 a side, gm 12 uS
xmrt3 T3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrt3b T3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrs3a D3A FB T3 VSS sky130_fd_pr__nfet_01v8 w=16 l=12 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmrs3b D3B VSEL T3 VSS sky130_fd_pr__nfet_01v8 w=16 l=12 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* demodulator and the mirror's chopper: low-threshold gates, at most 18 kohm from 0.5 to 1.3 V
* at every corner, where X3 and VI sit
xmrd1ap VI Q1B D3A VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrd1an VI Q1 D3A VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrd1bp X3 Q1B D3B VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrd1bn X3 Q1 D3B VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrd2ap X3 Q2B D3A VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrd2an X3 Q2 D3A VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrd2bp VI Q2B D3B VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrd2bn VI Q2 D3B VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror, low-threshold: X3 sits at 0.81 V at ss_cold, 0.34 V above T3. Strong inversion puts
* a third of its offset at the sense input (gm 4 against 12 uS).
xmrm3a L3A X3 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrm3b L3B X3 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrl1ap X3 Q1B L3A VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrl1an X3 Q1 L3A VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrl1bp VI Q1B L3B VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrl1bn VI Q1 L3B VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrl2ap VI Q2B L3A VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrl2an VI Q2 L3A VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrl2bp X3 Q2B L3B VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrl2bn X3 Q2 L3B VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* integrator: a Miller stage holds VI, the node the switches swap against X3, within a few mV
* of X3. With the capacitor straight on the switched node, its charge moved by INT - X3 through
* the nodes' 20 fF at every edge, a leak that left 0.35 mV of offset at 1 MHz.
* The stage copies the sense side: its load is the sense tail's twin and it has two of the
* mirror's devices, so VI rests at X3. At half the density VI sat 0.2 V off X3, and the nodes
* swapped between them carried 9 fC into the integrator at each edge. 10.8 pF: tau 15 us at tt,
* 14 us at ss_cold.
xmrcs1 INT VI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=20 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrcs2 INT VI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=20 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrcs3 INT VI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=20 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrcs4 INT VI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=20 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrcl INT NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrclb INT NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcint1 INT VI sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint2 INT VI sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint3 INT VI sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint4 INT VI sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* INT rests on VI until the core runs and VREF has had time to arrive, so each wake starts with
* no correction and the slew does not wind the integrator up. DLY charges 0.8 pF from a VBP
* copy, about 4 us after READY. Released at READY, the integrator wound up 0.21 V during the
* slew, and VREF was still 14 mV high 25 us later.
xmrdp DLY VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdly DLY VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmrdn DLY HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrd1p DLYB DLY VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrd1n DLYB DLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrd2p RRLON DLYB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrd2n RRLON DLYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrres INT RRLON VI VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The NMOS half: with the fast first settle's currents VI sits 0.08 V lower (0.73 V at ss_cold),
* where the PMOS alone left INT 13 mV off VI at the release.
xmrresn INT DLYB VI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* FAST FIRST SETTLE
* The sense side's own offset leaves a triangle of Vos * T/2 / tau at 100 kHz, so tau stays near
* 15 us (25 us at ss_cold with a sample's 15 to 30 mV of INT - VI), and the loop alone was still
* 0.2 mV of chopped offset from its point 50 us after EN. Once the loop is released with CHOP
* toggling, or CHOP starts while it runs, four more sense tail units and four more integrator
* load units come in for about 20 us and then fade out over a few us, so the last triangle is the
* slow one and INT - VI is left where the slow loop wants it. The integrator load units keep the
* integrator stage at the sense side's density, so VI still rests at X3 (9 fC an edge at 0.2 V
* apart). With CHOP held at either level ACT is low and the static mode keeps its slow servo.
* activity: AH is set while CK is high, AL while it is low; each leaks down to the NAND's
* threshold in about 11 us at tt, so a 100 kHz clock keeps both up
xmah AH CKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmal AL CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmahk AH NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmalk AL NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
xcah AH VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcal AL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* CK rests low in power-down, which holds AL up; AH is cleared.
xmahr AH ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ACT = AND(AH, AL), ARM = NAND(RRLON, ACT)
xmap1 ACTB AH VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmap2 ACTB AL VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xman1 ACTB AH AN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xman2 AN AL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaip ACT ACTB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmain ACT ACTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrp1 ARM RRLON VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp2 ARM ACT VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn1 ARM RRLON RN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn2 RN ACT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* FG: while ARM is high, a VBP copy (0.5 uA) into a diode at NB's density under RUP (560 kohm),
* so FG sits 0.26, 0.40 and 0.48 V over NB at ss_cold, tt and ff_hot; then four long devices,
* the first on NBS, ramp it down at 10, 16 and 25 mV/us. The extra units carry a whole unit until
* FG is about 0.1 V over NB: a plateau of about 20 us from the release, then an e-fold of 1.5 to
* 3 us, over by the window 50 us after EN.
xmfsw FS ARMB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfs FG VBP FS VDDA sky130_fd_pr__pfet_01v8 w=1.6 l=10 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xrup1 FG rup1 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrup2 rup1 rup2 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrup3 rup2 rup3 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrup4 rup3 rup4 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrup5 rup4 rup5 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrup6 rup5 FDD VSS sky130_fd_pr__res_high_po w=0.69 l=200
xmfd FDD FDD FD VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfdk FD ARM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfk1 FG NBS FK1 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmfk2 FK1 NB FK2 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmfk3 FK2 NB FK3 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmfk4 FK3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
xcfg FG VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xmfr FG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmabp ARMB ARM VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmabn ARMB ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* FGA follows FG while CHOP toggles and is held low otherwise
xmga FG ACT FGA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgap FG ACTB FGA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgk FGA ACTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NBS: the extra units' NB, a diode replica's level through 1.8 Mohm of long NMOS onto the units'
* gates once CHOP toggles, so the sense tail's current comes in over a few us. A step of it moved
* T3 by 0.1 V within 50 ns, and the sense pair's 1.1 pF of gate put 8 mV on VREF; a linear ramp
* of NBS still brought it in over 0.2 us, at the ramp's end.
xmnsw NSF ACTB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns NBD VBP NSF VDDA sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd NBD NBD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnr1 NBD VDDA NR1 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmnr2 NR1 VDDA NR2 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmnr3 NR2 VDDA NR3 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmnr4 NR3 VDDA NBS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmnk NBS ACTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Each extra unit is an NBS copy over a device on FGA, so FG's step at CHOP's start reaches only
* their shared source (TX, IX; held low while CHOP is still). Four units give the sense side five
* times its current: on one sample at ss_cold and 1 MHz the loop's time constant went from 27 to
* 15 us with them.
xmrt3c T3 NBS TX VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrt3cb TX FGA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrt3d T3 NBS TX VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrt3db TX FGA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrt3e T3 NBS TX VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrt3eb TX FGA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrt3f T3 NBS TX VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrt3fb TX FGA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrclc INT NBS IX VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrclcb IX FGA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrcld INT NBS IX VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrcldb IX FGA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrcle INT NBS IX VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrcleb IX FGA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrclf INT NBS IX VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrclfb IX FGA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtxk TX ACTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmixk IX ACTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* correction pair, weak inversion: 0.11 uA (0.09 to 0.15 over corners) reaches 4.6 to 5.6 mV at
* the main pair's input, above the chopped offset of any sample run. Its gates read the
* integrator's own voltage, INT - VI: against X3, which steps by the mirror's mismatch at each
* edge, it left 0.25 mV of mean offset at 100 kHz.
xmrt4 T4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrc4a FOLD1 VI T4 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrc4b FOLD2 INT T4 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN AND HOLD
xmoffg OUT1 RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffn NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmofft NT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffo VREF HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoffz ZERO RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS DETECTOR
* While IB is below about a sixth of its nominal, the copy on NB loses to three long PMOS in
* series (about 0.2 uA) and xmhold holds OUT1 at VDDA, so VREF can't leave before the core runs.
* Without it, VREF followed a 1 us supply ramp to 1.04 V at ff_hot with VSEL at 0.42 V.
xmbd Q NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbu1 BU1 VSS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbu2 BU2 VSS BU1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbu3 Q VSS BU2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqp QB Q VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqn QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhold OUT1 QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS (estimates, not extracted)
cw_nb NB VSS 20f
cw_vbp VBP VSS 15f
cw_vcp VCP VSS 10f
cw_nt NT VSS 10f
cw_out1 OUT1 VSS 10f
cw_ff FF VSS 5f
cw_q Q VSS 3f
cw_qb QB VSS 3f
cw_hold HOLD VSS 3f
cw_run RUN VSS 3f
cw_g1 G1 VSS 5f
cw_g2 G2 VSS 5f
cw_sf1 SF1 VSS 5f
cw_sf2 SF2 VSS 5f
cw_ld1 LD1 VSS 3f
cw_ld2 LD2 VSS 3f
cw_int INT VSS 5f
cw_x3 X3 VSS 5f
cw_vi VI VSS 5f
cw_chop CHOP VSS 5f
cw_ck CK VSS 3f
cw_ckb CKB VSS 3f
cw_p1 P1 VSS 10f
cw_p2 P2 VSS 10f
cw_p1b P1B VSS 20f
cw_p2b P2B VSS 20f
cw_q1 Q1 VSS 10f
cw_q2 Q2 VSS 10f
cw_q1b Q1B VSS 10f
cw_q2b Q2B VSS 10f
.ends tavref_buf
