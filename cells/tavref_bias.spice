* tavref_bias: NMOS wide-swing mirror, PMOS cascodes and copies of I_PTAT
.subckt tavref_bias VDDA VSS G D1 D2 NG VC T15 VPTAT IB CR ENB

* NMOS WIDE-SWING MIRROR
* W/L 16/8 holds 2.1 uA at gm/Id near 17 /V; 128 um2 keeps the current ratio error near 0.5%.
* Undegenerated, MN1 and MN2 made 82% of V_REF's output noise power: any error in the mirror's
* ratio moves I_PTAT by about that error over ln 4.
* Each of MN1 and MN2 is drawn as two 8/8 single-finger units, ABBA between two dummies.
xmn2 X2 NG S2N VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmn2c NG N2 X2 VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmn1 X1 NG S1 VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmn1c VC N2 X1 VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* SOURCE DEGENERATION
* Two 88 um units (84 kohm) under each of MN1 and MN2: gm*R_S is 3.0 at tt, ss_cold and
* ff_hot, since the drop is I_PTAT times a poly ratio (177 mV at tt) and gm follows I_PTAT.
* The mirror's own channel and flicker noise fall by (1 + gm*R_S)^2 = 16, and the units' thermal
* noise is then the larger part. A larger R_S takes the headroom that MN1 and MN1c need at
* ss_cold; in strong inversion the channel noise would follow gm/Id and not the area.
xrs1a S1 s1m VSS sky130_fd_pr__res_high_po w=0.69 l=88
xrs1b s1m VSS VSS sky130_fd_pr__res_high_po w=0.69 l=88
xrs2a S2N s2m VSS sky130_fd_pr__res_high_po w=0.69 l=88
xrs2b s2m VSS VSS sky130_fd_pr__res_high_po w=0.69 l=88

* CASCODE BIAS
* Rn (87 kohm) lifts the cascode gates N2 over NG by I*Rn, a poly ratio like R_S, so X1 and X2
* sit at I*(R_S + Rn) and share the stack under VC between MN1 and MN1c: at ss_cold each keeps
* 70 mV or more over V_DSsat (MN1 74, MN1c 108 mV), 68 mV at the sf_cold crossing.
* Drawn as two 92.5 um units in series, which adds one head of about 0.4 kohm.
xrn N2 NG VSS sky130_fd_pr__res_high_po w=0.69 l=185

* MIRROR DRAIN AND SOURCE SWITCHES
* X1 and X2 float between off devices in power-down, and the fall of NG and N2 as EN falls
* pushed them to -0.16 V, where they still sat at a wake 1 us later. ENB holds them at VSS.
* W 2, as NG's own switch: at W 0.5 they still dipped to -0.104 V for 3 ns as EN fell (ss_cold).
* Off in operation, each leaks 0.13 pA at tt and 0.22 pA at ff_hot against 2.1 uA (trim bench's
* operating point at 27 C).
* S1 and S2N sit on 84 kohm only, and NG's fall coupled them to -0.42 V through MN1 and MN2's
* gates (ss_cold): two more switches of the same size hold them.
xmx1 X1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx2 X2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxs1 S1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxs2 S2N ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS CASCODES
* One 30/1 unit a 2.1 uA branch, four for M2, in two 15 um fingers: W/L 30, four times the
* pair's, puts their V_SG about n*U_T*ln 4 below M1's, the I*R step across the core's R, so M1,
* M2 and every copy whose cascode has M1c's size sit at the same V_SD. With 15/2 cascodes and
* R_S, MN1c kept 20 mV over V_DSsat at the sf_cold crossing and PSRR fell to -43 dB. L 1 keeps
* the gate area of the 15/2 units: 60/2 slowed the wake to 10.3 us at ss_cold.
* Each well is tied to its own source: the drain clamps below keep every source, and so every
* well, above VSS at wake, and the body effect the wells on VDDA gave (V_SB 0.17 V) cost 1 to
* 1.6 dB of PSRR.
* Rx (6 units, 30 kohm) in M1's branch sets VC = G - I*Rx: each PMOS mirror device gets
* V_SG(M1) - V_SG(M1c) + I*Rx, and the NMOS stack under VC the rest. VC, and with it every
* cascode's gate, follows VDDA, so no mirror device's V_SD moves with the supply. Six units split
* the headroom at 1.7 V, 85 C and fast devices, where V_SG(M1) is 1.03 V and I*R_S 0.21 V: M1
* keeps 101 mV over its V_DSsat and MN1c 69 mV (kit's vdsat, schematic blocks); the nearer MN1c
* sits to triode, the more X1 follows VC, and MN1's current the supply. VC follows G down at
* start-up.
xm1c G VC D1 D1 sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xm2ca N2 VC D2 D2 sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xm2cb N2 VC D2 D2 sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xm2cc N2 VC D2 D2 sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xm2cd N2 VC D2 D2 sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xrx1 G rx1 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrx2 rx1 rx2 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrx3 rx2 rx3 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrx4 rx3 rx4 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrx5 rx4 rx5 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrx6 rx5 VC VSS sky130_fd_pr__res_high_po w=0.69 l=9.5

* STRING COPY
* M1's own size and geometry: its mismatch to M1 goes straight into V_REF.
xmcs P3 G VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=8 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xmcsc T15 VC P3 P3 sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* TEST AND BUFFER COPIES
* Half copies (W/L 30/8, 1.05 uA) with half cascodes (15/1): neither needs M1's matching.
xmcv P4 G VDDA VDDA sky130_fd_pr__pfet_01v8 w=30 l=8 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xmcvc VPTAT VC P4 P4 sky130_fd_pr__pfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmcb P5 G VDDA VDDA sky130_fd_pr__pfet_01v8 w=30 l=8 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xmcbc IB VC P5 P5 sky130_fd_pr__pfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* START-UP SENSE COPY
* Two eighths of M1 with their own cascodes feed the start-up's ready detector, so it reads the
* current the copies deliver, not G's level: at wake G is down before VC and the cascodes.
* Each unit is an eighth of M1 (7.5/8) with a cascode an eighth of the full one (3.75/1), as
* every copy; two units against the start-up's two reference units turn CR over twice as fast.
xmcr1 CS G VDDA VDDA sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmcr2 CS G VDDA VDDA sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmcrc1 CR VC CS CS sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xmcrc2 CR VC CS CS sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* DRAIN CLAMPS
* Each mirror drain floats between an off copy and an off cascode in power-down. As G falls at
* wake, the copy's channel takes a share of its charge from that drain faster than its own
* current refills it, and the drains fell to -1.5 V with 3.4 V across the off copies. An NMOS
* from VDDA with its gate on VC holds each drain at or above VC - V_T, where the cascode is off,
* so no clamp current reaches a load; in operation it sits at V_GS near -1 V. With the gates on
* VDDA instead, the clamps fed the string through the cascodes during the kick and the core came
* up 5% over its current on a 1 us ramp. W 4: at W 0.42 a drain still reached -0.15 V at ss_cold.
xkd1 VDDA VC D1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkd2a VDDA VC D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkd2b VDDA VC D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkd2c VDDA VC D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkd2d VDDA VC D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkp3 VDDA VC P3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkp4 VDDA VC P4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkp5 VDDA VC P5 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkcs VDDA VC CS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tavref_bias
