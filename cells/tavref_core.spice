* tavref_core: 1:4 PMOS pair, bias resistor, trim string, VPTAT load and the junction
.subckt tavref_core VDDA VSS G D1 D2 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VD VPTAT

* PAIR
* One unit is W/L 60/8 in four 15 um fingers: 480 um2 gives sigma(Vth) 0.27 mV, and W/L 7.5 keeps
* 2.1 uA in moderate inversion, where the kit's V_SG(T) gives the most nearly PTAT I*R.
* Each side has its own n-well tied to its own source.
xm1 D1 G VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=8 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2a D2 G S2 S2 sky130_fd_pr__pfet_01v8 w=60 l=8 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2b D2 G S2 S2 sky130_fd_pr__pfet_01v8 w=60 l=8 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2c D2 G S2 S2 sky130_fd_pr__pfet_01v8 w=60 l=8 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm2d D2 G S2 S2 sky130_fd_pr__pfet_01v8 w=60 l=8 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* row-end dummies, one finger each, held off
xmdum1 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=15 l=8 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmdum2 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=15 l=8 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* BIAS RESISTOR
* R = 8 units of 5.0 kohm (w 0.69, l 9.5): I*R = 84 mV sets I_PTAT to 2.1 uA at 27 C.
* The string below uses the same unit, so its ratio to R carries no process or temperature term.
xr1 VDDA r1 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xr8 r7 S2 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5

* array-end dummies, tied to the ring
xrdum1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrdum2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=9.5

* TRIM TAPS
* One unit a code, about 9 mV at 27 C.
xs1 T15 T14 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs2 T14 T13 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs3 T13 T12 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs4 T12 T11 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs5 T11 T10 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs6 T10 T9 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs7 T9 T8 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs8 T8 T7 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs9 T7 T6 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs10 T6 T5 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs11 T5 T4 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs12 T4 T3 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs13 T3 T2 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs14 T2 T1 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs15 T1 T0 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5

* STRING BASE
* 40 units from T0 to the junction put code 8 at 48 units, where V_REF has zero slope at 27 C.
xs16 T0 b1 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs17 b1 b2 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs18 b2 b3 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs19 b3 b4 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs20 b4 b5 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs21 b5 b6 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs22 b6 b7 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs23 b7 b8 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs24 b8 b9 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs25 b9 b10 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs26 b10 b11 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs27 b11 b12 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs28 b12 b13 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs29 b13 b14 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs30 b14 b15 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs31 b15 b16 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs32 b16 b17 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs33 b17 b18 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs34 b18 b19 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs35 b19 b20 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs36 b20 b21 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs37 b21 b22 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs38 b22 b23 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs39 b23 b24 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs40 b24 b25 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs41 b25 b26 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs42 b26 b27 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs43 b27 b28 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs44 b28 b29 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs45 b29 b30 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs46 b30 b31 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs47 b31 b32 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs48 b32 b33 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs49 b33 b34 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs50 b34 b35 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs51 b35 b36 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs52 b36 b37 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs53 b37 b38 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs54 b38 b39 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs55 b39 VD VSS sky130_fd_pr__res_high_po w=0.69 l=9.5

* TOP LOAD
* 48 long units (4.6 Mohm) from T15 to ground draw a nearly constant 0.28 uA from the string.
* The kit's V_SG(T) makes I*R fall short of PTAT, which puts the zero-slope voltage at 1.27 V;
* taking this share off the string current moves it to 1.20 V as a resistor ratio.
xq1 T15 q1 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq2 q1 q2 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq3 q2 q3 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq4 q3 q4 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq5 q4 q5 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq6 q5 q6 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq7 q6 q7 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq8 q7 q8 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq9 q8 q9 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq10 q9 q10 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq11 q10 q11 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq12 q11 q12 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq13 q12 q13 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq14 q13 q14 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq15 q14 q15 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq16 q15 q16 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq17 q16 q17 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq18 q17 q18 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq19 q18 q19 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq20 q19 q20 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq21 q20 q21 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq22 q21 q22 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq23 q22 q23 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq24 q23 q24 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq25 q24 q25 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq26 q25 q26 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq27 q26 q27 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq28 q27 q28 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq29 q28 q29 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq30 q29 q30 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq31 q30 q31 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq32 q31 q32 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq33 q32 q33 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq34 q33 q34 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq35 q34 q35 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq36 q35 q36 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq37 q36 q37 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq38 q37 q38 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq39 q38 q39 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq40 q39 q40 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq41 q40 q41 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq42 q41 q42 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq43 q42 q43 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq44 q43 q44 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq45 q44 q45 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq46 q45 q46 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq47 q46 q47 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq48 q47 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=200

* VPTAT LOAD
* 10 units of 23 kohm carry a half copy (1.05 uA): about 0.24 V at 27 C for the test pin.
xv1 VPTAT v1 VSS sky130_fd_pr__res_high_po w=0.69 l=48
xv2 v1 v2 VSS sky130_fd_pr__res_high_po w=0.69 l=48
xv3 v2 v3 VSS sky130_fd_pr__res_high_po w=0.69 l=48
xv4 v3 v4 VSS sky130_fd_pr__res_high_po w=0.69 l=48
xv5 v4 v5 VSS sky130_fd_pr__res_high_po w=0.69 l=48
xv6 v5 v6 VSS sky130_fd_pr__res_high_po w=0.69 l=48
xv7 v6 v7 VSS sky130_fd_pr__res_high_po w=0.69 l=48
xv8 v7 v8 VSS sky130_fd_pr__res_high_po w=0.69 l=48
xv9 v8 v9 VSS sky130_fd_pr__res_high_po w=0.69 l=48
xv10 v9 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=48

* JUNCTION
* W0p68L0p68: EG 1.2 and XTI 1.1 put its zero-slope voltage nearest 1.2 V of the kit's pnp_05v5.
xq1d VSS VSS VD sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends tavref_core
