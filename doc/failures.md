# Design failures

Each entry is a circuit or bench that did not work as first drawn, what caused it and what fixed
it. Scratch runs were plain ngspice decks on the kit's continuous models (the same files signoff's
header loads), with the cells of the project at the time.

## Core and bias

### Zero-slope voltage at 1.27 V instead of 1.20 V
The plan expected pnp_05v5_W0p68L0p68 on a PTAT current to have zero slope near 1.20 V. Two things
moved it. The diode alone, fed an exactly PTAT current, reaches zero slope at 1.227 V (ideal
current source and ideal PTAT term, tt). The kit's pfet_01v8 makes the pair's I*R fall short of
PTAT: over -40..85 C it grows as T^0.94 at every pair geometry tried (W/L 1 to 30, L 2 to 8 um,
shared or separate wells), because the subthreshold slope factor of the model falls with
temperature (2.31 to 2.18 at constant current, W/L 120/8). With cascoded copies the string's
zero-slope voltage sat at 1.267 V, where trimming to 1.200 V leaves 177 ppm/C.

Fix: a top load of 48 long res_high_po units (4.6 Mohm) from T15 to VSS takes about 12% of the
string copy, a nearly constant current because T15 has little temperature coefficient. The string
current becomes slightly super-PTAT and the zero-slope voltage moves to 1.201 V, set by a ratio of
like resistors, so it holds at ss and ff (1.203 to 1.204 V in the same scratch sweep). What is left
is curvature, about 48 ppm/C of box at the best tap, from the pair's non-PTAT I*R; it is the
largest part of the drift. A shunt resistor across the diode was tried first: it lowers the
zero-slope voltage too but raised the curvature to 60..80 ppm/C.

### Plain PMOS mirrors: PSRR -26 dB
Built plain first, as the specification words it, with every copy and M2 at L = 8 um: V at tap T8
over VDDA at 100 Hz was -25.8 dB at tt (scratch deck: tavref_core and tavref_bias as in commit
c00ea7a, with the bias block's eight cascodes replaced by shorts, the start-up, .ac on VDDA). The
copies' V_SD followed VDDA and their ratio to M1 moved from 0.968 to 0.986 over temperature, which
bent the PTAT term too. Fix: a low-voltage PMOS cascode on M1, on each M2 unit and on every copy,
each in its own well, all at V_SD = I*Rx (0.17 V): -58.2 dB at the same tap and corner.

### Start-up kick too weak as planned
The planned start-up (a diode-connected NMOS from G to NG in series with MS, MS's gate X pulled
down by a copy on NG) put its own kick current into NG, so the sense copy turned X down as soon as
the kick reached the pull-up's share, about 0.45 uA. G carries some 25 pF of pair and copy gates,
in accumulation while the core is off, and the wake took 34 us at tt. The first cascode bias, a
replica diode with its own NMOS sink, also sat at 1.1 V while the core was off, which cut the
cascodes off and held the core near zero current. Fix: MS now pulls the cascode gates VC to VSS;
the cascodes conduct at once and G follows through Rx (80 kohm), a kick of about 20 uA; the sense
copy on NG then sees only the core's own current. VC is biased from G through Rx (VC = G - I*Rx),
so it can never sit above G. T8 then reached 1% in 0.9 to 1.3 us after EN (scratch, tt, ss_cold,
ff_hot). A diode in the kick path was dropped on purpose: it stops conducting near the NMOS
threshold, above G's working point at ss_cold (0.50 V).

### Kick step couples nodes below VSS
The kick's fast step on VC, through the cascodes' gate capacitance, pushed N2, NG and VD below
ground during start-up (to -0.6 V at ff_hot with 30/4 cascodes). Smaller cascodes (15/2, same W/L)
and a weaker MS (0.42/2) brought tt and ss_cold to -0.2 V and -0.1 V, but ff_hot still reached
-0.57 V at VD. The cause, traced later: in power-down the cascodes' sources (P3, D1, D2) float at
about 0.84 V with each well tied to its source, and when VC fell each cascode, still in
accumulation, coupled its whole gate capacitance into its own well and source. Those nodes went to
-0.5 to -0.75 V with the well diodes conducting, and once the channels formed they pulled T15, VD,
N2 and NG below ground (scratch, tt: NG -0.20 V, N2 -0.26 V, VD -0.09 V). Fix, first step: the
kick acts on G, so the copies turn on before the cascodes, and the cascode wells are on VDDA,
for about 1 dB of PSRR (-54.6 to -53.6 dB at ss_cold). VD's lowest value in the wake bench is
now -3.7 to -3.9 mV at every corner. The floating sources themselves still fell to -1.55 V at
ff_hot (reverse-biased now, but beyond the devices' rating): see "Mirror drains far below VSS at
wake", whose fix let the wells go back to their sources.

### V_REF overshoots during wake
The kick pulled G below its working point (0.6 V against 0.69 V at tt) before the NG sense copy
turned it off, so the string copy briefly carried 2.5 times I_PTAT and V_REF reached 1.58 V at tt
(1.50 V at ss_cold, 1.67 V at ff_hot) before settling at 5.1 to 6.0 us. The sense trips at about
9% of I_PTAT, so releasing the buffer on it would have hidden nothing. A comparator on G driving
MS through an inverter was tried first: G crashed within 0.1 us, VC bounced back above G and the
kick relaxed on and off. Fix: a proportional kick. An uncascoded eighth of M1 on G reads the
core's current from G's own level, four times it is drawn from X against a reference of
(VDDA - V_GS)/R, and MS mirrors twenty times what is left; the kick fades out as the core reaches
about 0.4 of I_PTAT, so G never passes its working level. wake_overshoot is now 0.22 / 0 / 0.51%
at tt / ss_cold / ff_hot and the wake 3.69 / 5.54 / 2.75 us (schematic).

### Sense reference fed straight into X had too little margin
With the resistor's current fed straight into X, which sits near 0 V in steady state, the current
rose by VDDA/(VDDA - V_GS) and lost its compensation of V_GS's temperature term: the sense sank
only 1.11 to 1.33 times the source at ss_cold (11 to 13 units). Fix: an NMOS diode under the
resistor, mirrored into X through a PMOS, which gives 2.50 / 2.31 / 2.62 times at tt / ss_cold /
ff_hot (.op). A 4/1 diode on X with a 40/1 MS was also tried: 0.35 pF on X behind 1.6 Mohm delayed
the kick by about 0.5 us at ss_cold, so X keeps a 1/1 diode and MS is 20/1.

### Brown-out recovered slowly at ss_cold
With EN high, VDDA dipped from 1.7 to 1.0 V for 5 us: the core fell to about 19 nA and crept back
without a kick, V_REF within 1% only 11.5 us after VDDA returned (new brownout bench, old cells).
During the dip NG held 0.55 to 0.6 V, because the NMOS mirror's diode discharges its own gates
only through its subthreshold current, so the NG sense kept X at 0 V while the core carried 17 to
50 nA. Fix: the level sense on G above, which reads the core's current through a fresh copy. The
brownout bench (dips to 0.6, 1.0 and 1.5 V for 1 and 20 us) now settles within 3.29 / 3.69 /
2.94 us at tt / ss_cold / ff_hot.

### V_REF left the output before the core ran
At wake the Miller capacitor's plate, held at VSS in power-down, joined OUT1 at VDDA: within
20 ns OUT1 fell to 0.5 to 0.7 V and VREF jumped to 0.95 V at tt (1.19 to 1.26 V at ff_hot) while
VSEL was still at 0 V. Fix: the plate is held at VDDA in power-down, so closing the switch moves
no charge; it costs about 1 us of extra plate slewing at ss_cold. On a 1 us supply ramp, which
has no power-down state, VREF still followed VDDA to 1.04 V at ff_hot with VSEL at 0.42 V (3.7%
overshoot): a bias detector now holds OUT1 at VDDA while IB is below about a sixth of nominal,
which brings it to 0.63%.

### Mirror drains far below VSS at wake
With the kick on G, the drains D1, D2 and P3 to P5 still fell to -1.4 to -1.7 V about 0.8 us after
EN (wake bench at ff_hot), 3.4 V across the off copies. In power-down each floats between an off
copy and an off cascode, and as G falls the copy's channel takes its share of charge from that
drain (the kit's charge partition gives the drain 40%) faster than its own current refills it.
Clamps from VDDA with their gates on VDDA held the nodes but fed the string through the cascodes
during the kick, and the core came up 4 to 6% over its current on a 1 us ramp; gated from VC at
W 0.42 they left P3 at -0.15 V at ss_cold. Fix: an NMOS of W 4 from VDDA on each drain with its
gate on VC, which conducts only where the cascode is off, so no clamp current reaches a load; in
operation it sits at V_GS near -1 V. The wake bench now prints the lowest of 47 nodes (every
bias node and every core port): -0.060 / -0.069 / -0.065 V at tt / ss_cold / ff_hot (row
wake_node_min). With every source held, the cascode wells went back to their sources, for 1.0 to
1.6 dB of PSRR (-54.7 dB at ss_cold).

### Mirror drains X1, X2 below VSS at a re-wake
The wake bench woke the macro once, from an operating point whose floating nodes (the pair's and
the copies' drains) sit wherever the solver leaves them. Scratch transients at tt that woke it
again after EN was low for 0.5 to 200 us gave 5.35, 5.47, 5.43, 5.24, 4.84 and 3.88 us (0.5, 1,
2, 5, 20 and 200 us off), against 5.34 us from the operating point; a 100 us transient op as
the start gave 4.12 us. With a second wake after 1 us off in the bench, wake_node_min failed at
-0.18 V at tt: the NMOS mirror's lower drains X1 and X2 float in power-down, and the fall of NG
and N2 as EN falls pushed them to -0.16 V, where they still sat at the next wake. Fix: an NMOS
from each of X1 and X2 to VSS with its gate on ENB, which the start-up now brings out. At W 0.5
the node still dipped to -0.104 V at ss_cold for 3 ns as EN fell, because NG falls through a
switch of W 2; at W 2 the lowest node is -0.071 / -0.070 / -0.069 V at tt / ss_cold / ff_hot
and the worse wake 5.42 / 6.20 / 4.76 us (`signoff sim signoff/tavref.toml wake --corner
tt,ss_cold,ff_hot`, at commit db571ae). The wake bench keeps the re-wake case. The other drains
still float, so the first wake's time depends on how long EN was low (3.9 to 5.5 us at tt).

### Overshoot after a deep brown-out
After a dip to 0.6 V for 20 us, V_REF peaked 22 to 38% over its settled value: IB's node kept its
charge through the dip, so the buffer's bias detector saw IB as up, while OUT1, held to VREF by
Cc, lagged the returning supply and the drive turned fully on. A ready sense copy on G alone read
G's level while the cascodes were still off, released the buffer too early at wake and toggled;
three more mirror gates on the kick's sense node GD slowed the kick, and the core came up 10%
over on a 1 us ramp. Fix: a separate cascoded eighth copy in the bias block (CR) against a
quarter copy of the start-up's reference diode gives READY, and the buffer holds its output stage
as in power-down until READY (HOLD = NAND(EN, READY)). Deep dips are at 0% at every corner. The
wake is slower, 6.35 us at ss_cold, because V_REF now starts from 0 once READY rises.

### Indirect compensation, tried and dropped
Moving Cc to LOAD1 (cascode compensation) improved the buffer's rejection at high frequency: the
margin rose to 79 to 84 deg and the 1.5 V dip at ff_hot fell from 8.9 to 5.1%. But at the hold's
release LOAD1 was yanked down and then to 4.9 V, VREF overshot 38 to 66% and the loop rang at
ss_cold. Miller compensation stays.

### VC decoupled to VDDA, tried and dropped
4 pF from VC to VDDA cut the bump on T15 in a 1.5 V dip at ff_hot from 5.65 to 4.64%, but VC then
lagged G at wake, which fooled the level sense, added about 1.5 us to the wake and gave T15 a slow
tail.

### G below VSS in a dip
G carries some 25 pF of PMOS gates referred to VDDA, so a dip from 1.7 to 0.6 V in 0.5 us dragged
it to -0.43 V at ss_cold and forward-biased MS's n+ drain. Fix: an NMOS from VDDA to G with its
gate on NG, which holds its level on the NMOS mirror's gates through the dip, catches G near
NG - V_T; in operation G sits 0.35 V or more above that. G's lowest value in the brownout bench
is now -0.049 / -0.066 / -0.031 V at tt / ss_cold / ff_hot (row brownout_node_min), with no other
row moved.

### V_REF peaked 6 to 9% through a shallow dip
A dip from 1.7 to 1.5 V (0.5 us edges) left the core running, yet V_REF peaked 6.0 to 9.0% over
its settled value at tt, ss_cold and ff_hot, and 8.0% after a dip to 1.0 V for 1 us at ff_hot.
Three causes added up. The supply edges coupled into the 300 kohm taps through the trim tree's
PMOS wells and off gates on VDDA (about 2.5 points at ff_hot). The buffer's drive followed VDDA
until the first stage had moved Cc's charge. And READY's reference diode gate sat on RD, which
fell with VDDA as fast as the sense copy, so READY stayed high through the 1.0 V dip and fell only
as the supply came back. Three attempts are recorded: the ready hold alone (the deep dips went
to 0%, the shallow ones stayed at 6 to 9%), indirect compensation and VC decoupled to VDDA (both
above, dropped). The fourth set of changes met the row: the tree's wells and inverters on VDDT,
VDDA through 1 Mohm with 1 pF; 1.8 pF from VDDA into the buffer's cascode node LOAD1 behind 96
kohm, caught near VSS on a falling edge and emptied while the bias detector reads no bias; the
ready reference's gate on RD through 1.9 Mohm and 0.4 pF, with the sense copy and reference
doubled. brownout at commit d9b6ac3 (`signoff sim signoff/tavref.toml brownout --corner C`,
extracted core): the largest peak is 2.78 / 2.24 / 3.34% at tt / ss_cold / ff_hot, all at the
1.5 V dips (row brownout_overshoot, at most 5%); the 1.0 V, 1 us dip at ff_hot is at 0.00%.
The buffer's margin moved from 68.3 / 70.9 / 64.9 to 67.7 / 69.3 / 66.1 deg, PSRR did not move.

### Start-up force through X upset the solver
FSTART first held X high through two series PMOS against the sense copy. With a switch strong
enough to win, ngspice lost convergence at the EN edge (nodes of the start-up reported at -900 V,
timestep too small) in the supply bench's FSTART run; a weak one lost to the sense copy once the
core's current rose. Fix: FSTART and EN drive a NOR whose output turns on a second switch from VC
to VSS, beside MS; X is left to the sense loop.

### Pull-up longer than the kit's bins
A single 0.42/40 PMOS pull-up on X has no model bin (pfet_01v8 stops at L = 20 um). Fix: three
0.42/20 devices in series, 0.18 uA at tt and 0.24 uA at ff_hot, a tenth of what the sense copy
sinks.

### A node name used twice
The bias block's resistor chain used nodes x1..x15 beside the mirror node X1; ngspice folds case,
so the chain joined the mirror and the operating point came out at 10 uA with the copies in triode.
Fix: the chain's nodes are rx1..rx15.

### MS's sense unit took a fifth of the kick
MS's current is read as V(KS) across a 1.0 kohm res_high_po unit in its source, so the benches
need no device probe. The unit alone took the kick's peak from 11.7 to 9.3 uA at tt, and the
wake to 1% from 5.33 to 5.72 us (first wake). A 0.39 kohm unit kept more of the kick (10.5 uA,
5.50 us), but would put the 20 nA limit at 8 uV, within ten times ngspice's 1 uV node tolerance.
Fix: the 1.0 kohm unit, with the mirror diode xmxd's source on 20 kohm, so the 20:1 ratio holds under
degeneration; the peak is 11.3 uA and the wake 5.37 / 5.48 us (first / re-wake) at tt, 6.33 us
at ss_cold (scratch runs of the wake bench).

### Trapezoidal ringing on KS
The ramp bench read 31 nA in MS at tt and 92 nA at ss_cold, 29 us after a 1 us ramp, where the
device carried 2.5 pA. KS settles in picoseconds against a 50 ns step, and the trapezoidal rule
rang on it, +31 and -31 uV on alternate steps (a 5 ns step left 0.2 nV). Fix: the wake and ramp
benches average V(KS) with its sign over their last microsecond; both then read MS as the device
probe did (0.0025279 nA at tt in the wake bench).

### Mirror noise: 82% of V_REF's noise power
The undegenerated NMOS mirror (MN1, MN2 at gm/Id near 17 /V) gave 72.9 uVrms from 0.1 to 10 Hz
and 296 uVrms from 10 Hz to 100 kHz at tt, 82% of the power in those two devices. Fix: two
84 kohm units under each, gm*R_S 3.0 at every corner, and Rn shortened to 87 kohm so that X1 and
X2 share the stack under VC. Noise bench at tt: 29.1 and 153 uVrms, with the core's pair and R
now the larger part (52%).

### Degeneration left MN1c in triode at the crossings
With the plan's 15/2 PMOS cascodes and Rx of 16 units, MN1c kept 20 mV over V_DSsat at sf_cold
and 23 mV at ss_cold with low R and C, and PSRR fell to -43 dB there (scratch operating points,
7 corners). MN1, MN1c and R_S must fit under VC = G - I*Rx. Fix: cascodes at W/L 30, which puts
their V_SG about n*U_T*ln 4 below M1's, and Rx halved to the core's R, so VC rises by I*R and
every PMOS keeps its V_SD. MN1c then keeps 69 mV at sf_cold and PSRR is -54.7 dB there.

### PSRR -48.3 dB with fast devices, 85 C and 1.7 V
The psrr row ran at the three corners only, so the fast devices met 1.7 V only at the crossing
with high R and C (about -55 dB). ff with its own low R and C at VDDA = VDDD = 1.7 V and 85 C read
-48.3 dB at code 15 and -49.4 dB at code 8, with MN1c 44 mV over its V_DSsat (psrr deck of
9d0646a, every code, extracted blocks). Zero-volt sources in series with M1, MN1, MN2 and the
string copy in a scratch copy (code 8, schematic blocks) read their currents' change with VDDA:
string copy 0.55 %/V, M1 0.41, MN1 0.32, MN2 0.21. Three terms made it up. MN1c sat near triode
at the one corner where V_SG(M1) (1.03 V), I*Rx and I*R_S leave least under VC, and VC follows
VDDA, so X1 moved 36 mV per volt and MN1 ran 0.11 %/V over MN2. The start-up's dip clamp xmgk
(20/0.5, gate on NG, source on G) drew 80 pA in operation; G follows VDDA, so its subthreshold
gm put 2.35 nA per volt into M1's branch between M1c and Rx, 0.09 %/V. The string copy's cascode
had 0.18 V across it, and P3 moved 14 mV per volt (0.14 %/V).

Fix: Rx from eight units to six raises VC by 25 mV there (MN1c 69 mV over V_DSsat, M1 101 mV),
and the clamp shrinks to 5/0.5, a quarter of the leakage; in a 0.6 V dip at ss_cold G's lowest
goes from +0.02 V to -0.023 V (brownout deck, extracted blocks, CI run at 28ab5a1). Scratch runs at ff, 1.7 V, 85 C: -51.9 dB at
code 15. Tried on the way, at code 8: Rx at four units alone, -50.1 dB (the copies' V_SD then
shrank); the clamp removed, -52.5 dB; the clamp as two 20/0.5 in series, -51.0 dB; the string
copy's and M1's cascodes at 60/2, 0.8 dB more, left out since the string copy has only
VDDA - T15 (0.42 V) to share between two devices and the wake is sensitive to VC's gate area.

### Brownout deck: a transient op without an end on KLU
With either change above, the brownout deck's transient op (optran 0 0 0 1u 100u 0) ran for over
10 minutes at ff_hot without ending. A plain transient from zero with 1 us steps stalled the same
way between 13 and 15 us, where the buffer's fast-settle release nodes (DLY, RN, NSF) move, and
ran through at 50 ns steps. 0.1 us steps in every deck's transient op ended it, but made each
step cost some 15 Newton iterations at ss_cold: with the psrr deck's 16 codes as well, the whole
CI run at 3d5a4d8 took 50 minutes against 39 at a965113 (brownout 238 s a run at ss_cold against
56 s, trim 200 s against 94 s). The stall was KLU's: this is the only deck that
runs both KLU and a transient op, and with ngspice's default solver its transient op ends in 10 s
at 1 us steps. Fix: the brownout deck drops KLU (its four dips rerun at ff_hot and ss_cold agree
with the KLU runs to five digits); every deck keeps 1 us steps.

### Wide cascodes slowed the wake
The W/L 30 cascodes first drawn as 60/2 took the wake to 8.4 us at tt and 10.3 us at ss_cold: the
kick drags VC down, and the fourfold gate and overlap capacitance held D2, and so the NMOS side,
down for 2 us longer. 15/0.5 gave 6.9 us but let D2 reach -0.105 V; 30/1, the old gate area,
gave 7.4 us at ss_cold. Fix: 30/1 with the start-up change below.

### Kick ended too early for the degenerated mirror
With four sense units the kick fades at 0.4 of I_PTAT, and the degenerated mirror's slower
regeneration carried the last approach for 2 us (NG creeping with a 1.5 us time constant). Fix:
three sense units, so the kick lasts to about half of I_PTAT; the sense still sinks 1.65 to 2.16
times the source in steady state. Wake 5.9 / 6.0 / 5.1 us at tt / ss_cold / ff_hot (wake bench).

### Mirror sources below VSS as EN fell
S1 and S2N sit on 84 kohm, and NG's fall through MN1 and MN2's gates pulled them to -0.39 V (tt)
and -0.42 V (ss_cold) at the wake bench's EN fall. Fix: two ENB switches like those on X1 and X2.

## Output buffer

### Phase margin 31 degrees on the first cut
Large-area NMOS mirror loads (W 3, L 15) put the mirror pole inside the loop, and the nulling
resistor was too small. Fix: loads of 12.6 um2 (1.2/10.5), Rz of 50 kohm, Cc of 1.35 pF.

### Miller capacitor charged to VDDA in power-down
With the second-stage gate at VDDA and VREF at VSS, Cc held 2.2 V at wake and the tail had to slew
it away: over 2 us at ss_cold. Fix: a transmission gate between Rz and Cc opens in power-down and
an NMOS empties the capacitor's plate.

### Bias node VBP slow to settle
A 1 uA PMOS diode pulled about 4 pF of top-source gates down from VDDA: 1.5 to 2.5 us. Fix:
smaller top sources, a 2.1 uA bias branch, and VBP left on its diode in power-down.

### Input pair kicked VSEL at wake
With the tail mirrored from IB's diode, the tail came up before the top sources, the folding
nodes emptied and the pair fell into triode; its channel charge pulled VSEL by -0.19/+0.07 V
through the high-impedance string and VREF overshot. Fix: the tail copies VBP, and each top
source carries 1.2 times the tail.

### Series switch leaked 75 nA at ff_hot
At L = 0.15 um the off NMOS of the Cc switch, with VDDA on one side and 0 V on the other, leaked
75 nA. Fix: L = 0.5 um, 0.09 nA.

### Offset sigma too close to its budget
A strong-inversion pair (to free the slew rate from the bandwidth) gave 2.4 mV of offset sigma,
the loads' mismatch dominating; it was dropped. With the 16/4 pair, 90 seeds gave 1.38 mV against
1.5 mV. Fix: top sources and loads made longer at the same area, 1.04 mV over 120 seeds at tt,
for 2 to 3 degrees of margin.

## Trim tree and test mux

### Local inverters leaked at ff_hot
At L = 0.15 um each inverter's off PMOS leaked 45 nA at ff_hot, 180 nA at code 15 against the
40 nA budgeted for the tree, the mux and the input inverters. Fix: L = 0.5 um for every logic
device in the tree and the mux, about 3 pA each.

### V_d switch too resistive at short L
Even 12/0.15 (W/L 80) gave 5.5 kohm at 0.86 V at ss_cold, 14 kohm at 0.90 V, because the kit's
NMOS threshold rises at short L. Fix: 30/0.5, 2.3 kohm. For the tree's PMOS the short L is the
better one, having the lowest threshold.

### Tester's 100 pF on the VREF channel
The first-cut switch ran straight from VREF to VTEST (PMOS 8/0.15, NMOS 2/0.5). With the VREF
channel on a tester's 10 Mohm and 100 pF, the buffer's margin was 44/34 deg at tt, 65/41 at
ss_cold and 40/34 at ff_hot (codes 0/15, scratch copy of the buf_pm deck): 0.3 to 4 kohm of switch
in series with 100 pF puts a pole-zero pair below the crossover. Series resistance alone, worst
of the three corners and both codes: 2 kohm gave 62.0 deg and 0.68 mV of DC error into 10 Mohm,
4 kohm 74.5 deg and 0.90 mV, 6 kohm 80.6 deg and 1.13 mV, 10 kohm 84.8 deg and 1.58 mV; the old
switch alone reached 3.7 kohm at ss_cold, code 0. A larger Miller capacitor (8.2 pF) also held
(63.5 deg worst at 100 pF) but over-compensated the 5 pF case, cut the crossover from 1.77 to
0.51 MHz at ss_cold, lost margin as the pin's capacitance grew and cost 3400 um2 of MIM. Fix: a
res_high_po of 3.6 to 4.4 kohm between VREF and the switch, and the switch's PMOS widened to
24/0.15, at most 5.8 kohm in all: at least 71 deg at every corner and both codes, at most
0.65 mV of DC error. A pin of 10 to 20 pF is the hardest case: 56.9 deg at 15 pF.

### Selecting V_d onto an empty tester pin
The first tmux transient with 100 pF at 0 V gave a V_d shift of 224 mV 26 us after the select:
the pin pulls VD towards 0 V, the diode turns off, only I_PTAT recharges the pin, and VREF falls
to 0.2 V at tt. VD is back within 40 uV about 56 us after the select at tt, 75 us at ss_cold.
This happens in test mode only, so the circuit is unchanged: the bench reads from 120 us with a
settle check, and the tester must wait at least 100 us after selecting V_d.

### Trim bench's operating points 0.1 mV apart
At the crossing of ff, 85 C and 1.7 V with high R and C, the trim bench stopped: V_REF at the
chosen code read 1.19812 V in the code table and 1.19822 V in the sweep's run. Newton fails from
zero at most corners, and ngspice then reaches the point by gmin stepping or by its transient
fallback; at the default reltol of 1e-3 the two endings differed by 0.1 mV, and READY sat 9 mV
above VDDA. Fix: the trim bench's decks run at reltol 1e-5, where the code table and the sweep's
run agree at that crossing and the logic nodes sit on their rails; the bench takes about a third
longer. The crossing's trim then gives code 9, 1.19811 V and 50.3 ppm/C (`signoff sim
crossings/tavref_crossings.toml trim --corner ff_hot_low_vdd --samples 0`).

A spread of 0.1 mV stayed at tt between an operating point forced straight to the transient
fallback and the default path. Its cause is the fallback's length: ngspice's transient op runs
10 us by default, and the point it leaves is not settled. Code 0's deck, with `optran` set to
skip the iterations and run the transient for 10 us, 100 us and 1 ms, gave 1.12590, 1.12586 and
1.12586 V at tt, against 1.12576 V on the default path; at ss_cold and ff_hot the default path
was 0.10 and 0.08 mV low against 100 us and 2 ms, which agree within 10 uV. Fix: every op of
the trim bench goes straight to a 100 us transient op with 1 us steps (`optran 0 0 0 1u 100u
0`), which is also a third faster (2 s an op). At tt the bench then gives code 8, 1.1991 V and
48.17 ppm/C (`signoff sim signoff/tavref.toml trim --corner tt --samples 0`, at the commit that
made the change), 0.1 mV and 0.07 ppm/C from the run before it.

### Trim bench's temperature sweep carried a wrong point
In the whole CI run at commit 2da914c, one mismatch sample at tt gave a drift of 428 ppm/C: in
ngspice's dc temp sweep after the 27 C operating point, V_d came out 60 mV low at -40 to -30 C at
the same string current, as for a junction some 40 C warmer, and jumped back at -25 C. The same
deck's operating point at -40 C alone gives the right V_d, and so does the kit's pnp alone in the
same sweep. Another sample's sweep ran out of the bench's 600 s. Fix: the sweep is one operating
point analysis at each temperature, with the readings on stdout and ngspice's notes on stderr (in
one file a note split a reading's line). The sample then gives 54.0 ppm/C (`signoff sim
signoff/tavref.toml trim --corner tt --samples 2`).

## Register and top bench

### Register not reset when TRST_N is low from time zero
In Icarus under d_cosim the inputs start at 0 before the flip-flops wait on their edges, so a
TRST_N held low from the start gave no falling edge; the flip-flops stayed unknown and C read 0
instead of TRIM. Fix: TRST_N also gates the output fields, and the top bench gives TRST_N a
falling edge at 10 ns, as a power-on reset would.

### TDO unknown under reset from time zero
The register's own bench, with TRST_N low from time 0 and TCK not yet risen, found TDO unknown:
TDO is the shift register's last bit, and a TRST_N that starts low gives no edge, so that bit
stays unknown in simulation (the other outputs were already gated). Fix: TDO is gated by TRST_N
as the fields are. The hardware is unchanged in effect, as the bit is 0 under reset anyway.

### Hold buffers from clock uncertainty
With 0.5 ns of uncertainty for setup and hold alike, the stock flow added 17 delay cells on the
shift and hold paths (fast hold slack 0.167 ns). A tester's jitter shortens a period but moves
both ends of a hold path alike, so the SDC now gives 0.5 ns for setup and 0.1 ns for hold; no
delay cells remain, and the fast hold slack is 0.20 ns.

### Supply bench slowed by the register's cells
With the gate netlist on VDDD, the supply bench's 10 ns step limit took 7 min at ff_hot, eight
times longer. At a 100 ns limit idd_on and the VDDD current are unchanged, the VDDA power-down
current moves from 2.494 to 2.527 nA, and a run takes about 35 s.

### Scratch decks misread the cells' sizes
A run.sp copied out of a signoff run folder and run without signoff's .spiceinit (which sets
ngbehavior=hsa) read the standard cells' `w=420000u` sizes otherwise and gave 13.45 nA of VDDD
leakage at ff_hot instead of 11.96 nA; without it a buffer pfet at ss also stopped ngspice with a
negative Pclm. Fix: scratch copies take that .spiceinit with them.

## Core layout

### Inner fingers merged under lambda snap
The pfet generator with nf=4 and L = 8 um, under the magicrc's `snap lambda`, painted gate over the
middle contact's diffusion: extraction found three devices, one of them w=14.94 l=8.06, instead
of four 15/8 fingers. Fix: `units internal` and `snap internal` before drawing.

### Generators draw at the cell origin
The first full draw stacked all seven pfets and the resistor array at (0, 0), about 2,600 Magic
DRC errors: the generators reset the box to the origin, being meant to fill a device cell. Fix:
each device kind is drawn in its own cell and placed with `getcell`.

### Via1 off the grid
"Via1 height must be at least 0.26um" eight times, at the string's jumpers over R units: the pad
centre (5.7475 um) is off the 5 nm grid, so the via's edges rounded to 0.255 um. Fix: contact and
via centres are rounded to the grid first.

### Core bench slow at 1 C steps
Every DC point of the temperature sweep needs gmin stepping with the start-up in place, so 1 C
steps took 82 s at tt. 5 C steps take about 20 s a corner, and I*R read at 27 C between 25 and
30 C agrees with the 1 C sweep within 1 uV.

## Model and its bench

### Model's wake 1.2 us fast
The first fit gave a wake of 4.12 us at tt against the wake bench's 5.34 us: the model bench's
wake transient started from the trim bench's 100 us transient op, which leaves power-down's
floating drains elsewhere than the default operating point does (see the re-wake note). Fix: that
one run starts from ngspice's default operating point, as the wake bench does, with its EN edge
and record length; it gives 5.342 us.

### Icarus 13 and the testbench
A queue of reals in an automatic task crashed vvp; a fixed-size array, which fails its check if
the record overflows, replaced it. `$isunknown` returned 1 for a fully known concatenation of the
register's outputs, so the check is `(^{...}) === 1'bx`. TRST_N initialised to 0 in its
declaration gave no edge and left the register unknown; the testbench drives it from x to 0.

### VPTAT channel read 31.9 mV high
The VPTAT channel is about 370 kohm into the tester's 100 pF (37 us), and the testbench waited
100 us. It waits 500 us, and the bench compares each channel's reading with the fit's equations,
so a short wait is counted as a failure.

### No 27 C point in the sweep
The fit first failed on the 5 C sweep from -40 C, which has no 27 C point. It uses the 27 C
operating point at the chosen code, which err_mv also covers.

### Ramp cases of the sweep judged from the wrong time
With EN rising after VDDA crossed 1.7 V, counting from the crossing gave six false failures of
60 to 1061 us. Each case is judged from the later of EN and the 1.7 V crossing, as the ramp row
is worded.

## Datasheet curves

### Noise deck read the wrong plot
`setplot previous` went back to the previously selected plot rather than the newest spectrum, and
indexing a one-point spectrum failed. Fix: a one-point `.noise` run leaves its spectrum as the
current plot, read without an index, and the wide sweep's spectrum is named.

### Poly unit's noise check read 0
R was taken from the unit's 50 uV drop into 1 Gohm, below the solver's tolerance in the whole
macro's deck. Fix: a twin unit into a 0 V source gives R; the unit's noise is then 0.99999 to
1.000 of sqrt(4kTR) at the three corners.

### A bench that no row uses is not run
`signoff run` skips such a bench ("not run, as no row uses them"), so the noise deck ran through
its own configuration (curves/tavref_curves.toml), called by `make plots`. Since the noise bench
has rows of its own (noise_lf, noise_band, poly_noise), it runs in the sign-off, the curves read
it from the sign-off's folder, and that configuration is gone.

## Noise bench

### Noise summary lists every source under its element
ngspice's noise summary (`print all` on the integral plot) gives each element's rms and, under
it, each of its noise sources (`.id`, `.1overf`, `_thermal`, ...). The squares of every
onoise_total line add up to 2.000 times the total's at tt. Fix: post.py keeps the elements,
checks that each one's sources add up to it and that the elements add up to onoise_total, and
fails otherwise.

## Operating points

### Every operating point ended in ngspice's transient fallback
Every op of the whole macro failed Newton, gmin stepping and source stepping, and ngspice ended it
in its transient op: each op of the trim bench took about 2 s (121 s a run at tt), and psrr,
buf_pm and brownout started from that fallback. Two states 0.08 mV apart turned up at tt, code 8
(psrr deck): V_REF 1.1991020 V with the tree's rail VDDT at 1.7999574 V, and 1.1990209 V with
VDDT at 1.7997443 V.

The second is not a state of the circuit. Failed source stepping leaves 1 pS (gmin's value) from
every node to ground in ngspice's matrix, and it stays there through the transient op and every
later analysis of the run. Split by 0 V sources, each PMOS well of the tree drew 5.40 pA more in
it, the same at every tap, while its junctions (ibd + ibs) stayed at 1.35 pA: three internal body
nodes at 1.80 V through 1 pS each. The string's base, which holds no device, lost 20.8, 18.9 and
17.1 pA every ten units (two nodes a unit at about 1 V through 1 pS), where the other state
carries its current unchanged to 1 fA. Only source stepping leads there (`optran 0 0 1` does,
`0 1 0` and `1 0 0` don't), and a 3 ms transient from it holds it at any step and integration
method. A wake from power-down, the 300 us transient op and Newton all give the first state; a
wake whose power-down op had gone through source stepping settled 0.12 mV low at ss_cold, against
a decision margin of 1.54 mV there. The trim bench went straight to its transient op and was
right; the 0.1 mV of "Trim bench's operating points 0.1 mV apart" was this shunt on the default
path. The default 10 us transient op is not settled either (VDDT, 1 Mohm behind, 1.1 mV low at
tight tolerances), and its branch currents carry capacitor currents: buf_pm read the buffer's
supply at 16.3 uA at ff_hot, against 18.1 uA in DC.

Newton failed for three reasons. VDDT started at 0 V, with every tap's junction into its wells
forward-biased once the string rose; the buffer's pair started with the whole tap voltage across
it, and its mirror node LOAD2 swung to -224 V; and the core's gates, in weak inversion, need a
seed within about 20 mV (no single expression of the supply held both ss_cold at -40 C and
ff_hot at 85 C).

Fix: psrr, buf_pm and brownout seed the bias and buffer nodes with their running state at tt,
ss_cold and ff_hot, picked by the supply, and VDDT at VDDA; `optran 1 0 0 1u 100u 0` leaves out
gmin and source stepping, so a missed seed falls back to a clean transient op. psrr and buf_pm
run at reltol 1e-6 (at 1e-3 Newton stopped with the PSRR 0.28 dB off at ss_cold), brownout at
1e-4 (V_REF started 0.24 mV off). The trim and model benches seed their first op with the
state at 27 C as offsets from VDDA, which holds at all three corners, and every later op with
the last op's own state (alterparam, reset); the sweep walks out from 27 C in 5 C steps, and the
trim decks run at reltol 1e-7 (at 1e-5 two ops of one state ended 8 uV apart). Every op of these
five benches now converges by Newton at tt, ss_cold and ff_hot, mismatch samples included; the
trim bench takes 19 s, the model bench 24 s. V_REF at the trimmed code is 1.1991022 V at tt and
1.2035821 V at ss_cold, and a wake gives 1.199102 and 1.203582 V from 200 to 300 us after EN.
Rows that moved: PSRR at ff_hot -59.11 to -59.10 dB, the buffer's margin at ff_hot 65.4 to
65.9 deg (65.8 deg from a 2 ms transient op), the tester-pin margin at tt 69.3 to 69.5 deg, the
VREF channel's error at ss_cold 0.62 to 0.65 mV (`signoff sim`, each bench at each corner).

### Seeds by supply failed at the crossings
With the supply-picked seeds of the three corners, the crossings (all at 1.7 V) got ss_cold's
seeds. Newton failed there, and in that fallback ngspice kept the nodesets: the transient op
failed (timestep too small) for psrr at fs_cold and buf_pm at ss_cold with low R and C, and
with a supply ramp it ran but the ac analysis's own op settled on the seeds, so the PSRR at
fs_cold read -42.9 dB against -60.4 dB from a clean op. Without nodesets the same fallback gave
-60.4 dB. Fix: psrr and buf_pm first find the state by a transient op with Newton off
(`optran 0 0 0`), set the seeds to it (alterparam, reset) and go on by Newton; brownout and the
noise deck, with one op or analyses that each make their own, use that transient op alone. All
seven corners then give the clean op's figures (psrr -54.7 to -62.3 dB; `signoff sim
crossings/tavref_crossings.toml psrr buf_pm noise`).

### FSTART's NOR left a node to leakage
In the start-up's NOR, FN1 sat between two off PMOS in operation (EN high, FSTART low), at a level
set by leakage: 0.53 to 0.78 V over the corners, still drifting 300 us into a transient. Fix: the
PMOS gated by ENB on top, which holds FN1 at VDDA in operation; the gate's function is the same.

### The chopped buffer's new nodes failed Newton
With the ripple reduction loop and the chopper phase logic in the buffer, psrr stopped at tt with
"Transient op failed, timestep too small". The loop's nodes (INT, VI, X3, D3A, D3B, L3A, L3B, T3,
T4) had no seed, and from 0 V Newton went to NaN; the transient op that follows a failed Newton
(`optran 1 0 0`) starts from Newton's last iterate, not from zero, and failed there. In buf_pm
every op failed Newton the same way, and its fallbacks landed anywhere: at code 0 the op left INT
0.64 V above X3 and VREF 5.2 mV below VSEL, and the loop gain showed no integrator (124 dB and
-38 deg at 1 Hz). At ss_cold two more misses: the phase logic's NOR pairs (N1, N2 and R1, R2),
which latch on each other, failed from 0 V, and so did the op after the VREF channel turned on,
with VTEST unseeded at 0 V. A first cut named the buffer's N2 seed ns_n2, the bias block's
seed's name: the second .param replaced the first, the bias node was seeded at 0 V and Newton
failed at ff_hot.

Fix: running.inc, psrr, buf_pm, noise and trim seed the loop's nodes and the NOR pairs (names
ns_nor_*); buf_pm finds each code's state by its own transient op, swaps the NOR seeds for phase
2 and seeds VTEST at VREF for the VREF channel; psrr, noise and buf_pm print INT - X3 and VREF -
VSEL and give no figure unless they are within 50 mV and 1 mV. Every op of psrr, noise and buf_pm
but their transient ops converges by Newton at tt, ss_cold and ff_hot; INT sits within 0.7 mV
of X3 and VREF within 30 uV of VSEL. The noise deck, whose every op had been a transient op
(55 s at tt), now seeds Newton too: 8.5 s, with the integrals within 0.01%. The trim sweep's ops
at 0 and 5 C still fall back at tt, even from their own state: INT, behind a DC loop gain near
180 dB, does not settle within the node tolerance of 1.1 uV at reltol 1e-7 (a 3 uV vntol removes
both fallbacks). Newton's last iterate is within a few uV there, and the fallback ends with the
loop settled.

### Buffer loop gain inverted below 0.3 Hz at ff_hot
The loop gain with the ripple loop is type 2 between the main loop's dominant pole (about 1 Hz)
and the integrator's path's zero (about 3 kHz), so its phase lies near -180 deg there; swept from
1 Hz it failed phase_margin's check that the lowest point lies within 90 deg of 0. From 1 mHz
the phase came back to 0 deg below the integrator's leak, except at ff_hot, code 15, test
channel off, in both phases: 193.5 dB flat and -180 deg. Broken at FB, the loop gain kept a second
path closed: the test mux's off switches carry 2.5e-5 of VREF to VTEST and on to VD and VPTAT,
and the string then moves VSEL by 9.1e-10 of VREF (4.0e-10 at code 0). Against the follower's DC
gain with the integrator, 1.4e9, that path's own loop gain is 1.3 at code 15 (0.6 at code 0);
above 1 it turns the sign of the return ratio at FB and puts a pole near 0.35 Hz in the right
half-plane. The closed loop is stable (the Nyquist curve goes once around -1 the other way).

Fix: buf_pm breaks the loop at the buffer's output pin, where every path back to the inputs
passes: 183 to 191 dB and 0 deg at 1 mHz in every case at the three corners. From 100 kHz to 5 MHz the two breaks agree
within 0.001 dB and 0.01 deg, and the margins within 1e-5 deg where both could be read.
phase_margin now takes the sign at the lowest frequency against 90 deg times the gain's slope
there, so a sweep that starts inside a type-2 band reads a good loop right and still fails an
inverted one, which the check against 0 deg passed.

## Chopped buffer

The figures below are from scratch runs of the chopped wake on the circuit before each fix: the
analog blocks at code 8 into 5 pF, CHOP running from before EN, mismatch on with fixed seeds,
peak-to-peak and mean of VREF - VSEL over the last whole periods.

### Ripple removal: the choice and the ones rejected
The loop's crossover into 5 pF (1.6 to 3.1 MHz) is above every CHOP rate, so the buffer settles
within each half period and VREF is a square wave of twice the offset: 1.7 to 3.7 mV peak to peak
at 1 MHz over seeds 1 to 8 at tt, with the pair, top sources and loads chopped and nothing to
remove the ripple. Rejected:
- A resistor in series with VREF into the 5 pF load. A corner at 10 kHz needs 3.2 Mohm; the
  LDO's input leakage, 1 nA, would drop 3.2 mV across it, and its 16 us time constant alone
  breaks the 10 us wake.
- A notch or switched-capacitor filter synchronous with CHOP inside the main loop. It samples at
  f_CHOP, so the loop must cross over below it: under 20 kHz for CHOP at 100 kHz, and the wake
  then takes over 50 us.
- A sample-and-hold at VREF. A square wave's two levels are both real; holding either keeps the
  offset, and a switched output on 5 pF droops with the load's leakage.
Chosen: a ripple reduction loop. A sense pair reads VSEL - FB, a chopper at its output
demodulates the square wave to DC, an integrator holds it, and a correction pair cancels the
offset in the folding nodes, where it is DC, between the choppers.

### PMOS switches at 0.8 V
The sense side's first switches were core PMOS. The mirror's diode node sat at 0.79 V at tt, and a
PMOS with its gate at 0 V needs about 1 V of V_SG there: the demodulator was open, the sense pair's
drain fell to 0.6 V, and the loop drove VREF 7 mV off. Fix: low-threshold transmission gates
(at most 18 kohm from 0.5 to 1.3 V at the three corners) and a low-threshold mirror.

### Integrator wound up at wake
Released when the core reported running, the integrator integrated the whole slew: 0.21 V of
windup, and VREF was still 14 mV over VSEL 25 us after wake. Fix: the integrator is held reset
until about 4 us after READY (a VBP copy into 0.8 pF).

### The integrator's capacitor to VDDA
Held on the mirror's diode node during reset, the 7 pF had to follow that node from VDDA down to
its level on the sense side's 0.13 uA: 24 us, and the loop started long after the wake. Fix: the
capacitor across the integrator, so a reset empties it and the diode node carries only its gates.

### Demodulator on the main chopper's phases
At 1 MHz the loop takes about 150 ns to move VREF from one phase's offset to the other's, so
a demodulator on the main phases read part of every half period with the wrong sign: the loop's
gain fell, and it settled with 1.4 mV peak to peak left (seed 2, tt). Fix: the demodulator's
phases follow CK through an RC delay of about 150 ns. A starved inverter on VBP and NB gave the same
delay but kicked VBP by 13 mV at each edge and VREF by 1.5 mV; the RC of poly and MIM loads no
bias line.

### Charge sharing leaked the integrator
With the integrator's capacitor on the node that the demodulator swaps against the mirror's
diode node, each edge moved about 20 fF of switched node by the integrator's voltage, a
resistor of 1/(2 f C) across it: the loop settled 16% short of the offset, 0.35 mV at 1 MHz
(seed 2, tt). Fix: a Miller integrator whose input, VI, sits at the diode node's level. At half
the diode's current density its stage held VI 0.2 V away, and the swapped nodes carried 9 fC into
the integrator at each edge (0.8 mV peak to peak at 1 MHz without mismatch); its devices and
load now copy the sense side.

### The demodulator's duty
One RC for both edges of the demodulator's clock delayed them by 130 and 270 ns at ss_cold,
because the inverter after it does not switch at half the supply: a 36% duty, which leaves 28%
of the sense side's own offset unchopped. Seed 4 at ss_cold kept 1.5 mV peak to peak after
240 us at 1 MHz. Fix: each phase ends on a rising edge through its own RC cell, which falls back
at once, so both ends see the same delay (0.62 mV on the same seed). With 1 pF in each cell the
two caps cost 3.6 uA at 1 MHz; 750 kohm and 0.25 pF give the same delay for 0.9 uA.

### The correction pair against the diode node
The correction pair first compared INT with the mirror's diode node, which steps by the two
mirror devices' mismatch at each swap. The steps, synchronous with the choppers, came out as
VREF's mean: 0.25 mV at 100 kHz (seed 2, tt), near the 0.3 mV budget. Fix: the pair reads the
integrator's own voltage, INT - VI (0.01 mV).

### Residual at 1 MHz against the sense side's gain
Whatever current reaches the integrator at each edge (switch charge, settling of the swapped
nodes) is a DC error current at f_CHOP, cancelled by the sense pair only at VSEL - FB =
I / gm3. With 0.64 uA in the sense side, seed 6 at ss_cold kept 0.89 mV peak to peak at 1 MHz.
Fix: the sense side at twice the current (gm3 12 uS), and 10.8 pF in the integrator to keep tau
near 15 us, so the sense side's own offset still leaves a small triangle at 100 kHz: 0.22 mV on
that seed at 1 MHz, 0.71 mV at most at 100 kHz over seeds 2 and 5.
### A 120 us chopped run read the ripple low
Scratch runs had settled at tt by 120 us at 1 MHz (ripple over the last 4 CHOP periods). At
ss_cold the ripple falls to 0.42 mV near 80 us and then rises as the ripple reduction loop
settles, with a time constant of about 36 us: 0.63 mV at 120 us, 0.79 mV settled (seed 2, a
250 us run). At 100 kHz the 150 us window read 3.5% low. Fix: the chop deck runs to 200 us plus
four CHOP periods (204 us at 1 MHz, 240 us at 100 kHz), within 2% of the settled ripple there.

### Scratch decks without signoff's compatibility mode
The same run.sp and seed run without the .spiceinit that signoff writes (ngbehavior=hsa) gave
V_SEL 1.2007 V against 1.1932 V, and a chopped mean error of 0.027 against 0.062 mV (tt, seed 1).
Fix: scratch runs copy build/signoff/*/spice/.spiceinit beside the deck.

### The ripple's edge glitches at the default tolerance
The ripple is mostly glitches a few ns wide at CHOP's edges and at the demodulator's, a few
tenths of a mV on a 1.2 V node; at ngspice's default reltol (1e-3) Newton stops within about
1.2 mV there, and the glitches read high. Against reltol 1e-5: 1.108 against 1.018 mV (tt, 1
MHz, seed 4) and 0.746 against 0.578 mV (ss_cold, 1 MHz, seed 2, 159 us); 1e-4 is within 2% of
1e-5 and takes 2.6 to 2.9 times the CPU time. Neither 3e-4 (1.156 and 0.563 mV), Gear
integration (1.153 and 0.619 mV) nor a 10 or 50 ns step limit (+1.7%, -13%) tracked 1e-5. In the
six samples compared the default read 4% to 29% high, so a sample over the limit is run again at
1e-4 before it is called a circuit failure. Not fixed: at 1e-4 the 66 runs of the chop bench
would take some 12,000 CPU seconds against 5,000, more than CI's 30 minutes on 8 cores allow.

### Chopped ripple over 1 mV at 1 MHz
On the circuit whose demodulator phases came from one RC for both edges, the chop bench's 10
samples at 1 MHz missed chop_ripple on seed 4 at every corner and on seed 9 at ss_cold: 1.107,
1.497, 1.067 and 1.050 mV at the bench's tolerance (1.009, 1.434, 0.938 and 0.975 mV at reltol
1e-4). The residual was a square wave at CHOP that grew with the offset left with CHOP held (0.19
and 0.26 times it at tt and ss_cold at 1 MHz, 0.03 and 0.05 at 100 kHz): the demodulator's
duty of 41.5% at tt and 36% at ss_cold left part of the sense pair's offset unchopped. Fixed as
in the demodulator's duty above, with the sense side at twice the current.

### Buffer margin at the low-R crossing
With the input chopper's switches, the ripple loop's sense pair on VREF and the same Miller zero,
the buffer's margin into 5 pF at ss_cold with low R and C fell from 59.4 to 50.2 deg (`make
crossings`, the record before this fix). Wider switches in the input chopper (W 1) gave 53.3 deg
and twice the charge at each edge; wider output and load choppers gave nothing. Fix: Rz from ten
to fourteen units, which moves the zero back onto the second pole: 57.3 deg there, 62.3 to 68.4
deg at tt, ss_cold and ff_hot, 59.4 deg or more with the tester (`signoff sim ... buf_pm` at the
seven corners, scratch output).

## The chopped mode ready 50 us after wake

The figures below are from scratch runs of the chop deck (the present two-transient form unless
named) on copies of the buffer at each step, through `signoff sim` at the corner named, with the
drawn core, start-up, trim tree and test mux extracted.

### The single-speed loop 50 us after EN
With the ripple loop as it landed, 10 samples at ss_cold and 1 MHz: INT - VI still moved with a
time constant of 25 to 28 us (the correction pair compresses at the 15 to 30 mV it must hold),
and 50 us after EN seed 2 read 1.36 mV of ripple against 0.73 mV settled at 250 us, its chopped
offset 0.21 mV from its end. A window that early can also read below the settled value: on the
same seed the ripple passes through a minimum while the offset crosses the value where the edge
glitches and the square wave partly cancel. Fix: the fast first settle (next entries).

### The fast settle's first ramp ended before it began
Two more sense tail and integrator load units on a gate FG that ramped down from NB's level at
4 mV/us: FG had not reached its level by the release at ss_cold (0.60 V against NB's 0.73 V) and
the extra current halved within 10 us, so the loop was no faster (seed 2, ss_cold, 1 MHz, 0.26
against 0.26 mV of chopped offset at 50 us). Fix: each extra unit is an NB copy in series with a
device on FG, so it carries a whole unit until FG comes within about 0.12 V of NB, and FG is
held 0.25 to 0.5 V over NB by a diode under 560 kohm, then ramps at 10 to 25 mV/us: a plateau of
about 20 us after the release, then the extra current fades with an e-fold of 1.5 to 3 us.

### Its gain was the sense side's, not the loop's
With three extra units the sense side's current rose fivefold but the loop's rate at ss_cold and
1 MHz only 1.8-fold (tau 27 to 15 us, the same seed with the extra units on and off), as the
sense pair leaves weak inversion. Four units and the plateau above bring the chopped offset from
1.2 mV to within 0.02 mV of its end by 50 us on the ten samples at ss_cold and 1 MHz.

### The integrator's reset switch at 0.73 V
The PMOS that shorts INT to VI until the release is on for VI near 0.8 V, but with the fast
settle's currents VI sits 0.08 V lower at ss_cold, and INT was still 13 mV off VI at the release:
the loop started from -6 mV of INT - VI instead of 0 (nominal, ss_cold, 100 kHz). Fix: an NMOS
half on DLYB, which makes it a transmission gate.

### A step of the sense tail current at CHOP's start
With the extra units switched in at once, T3 fell 0.1 V within 50 ns and the sense pair's 1.1 pF
of gate on each side put a spike of 8 mV on VREF (tt, 300 kHz, the start case). A linear ramp of
the extra units' NB level over 1.4 us still brought the current in over its last 0.2 us: 3.4 mV
at CHOP's first edge. Fix: the extra units' NB level (NBS) follows a diode replica through 1.8
Mohm of long NMOS, an exponential approach over a few us, and the devices on FG sit below the NB
copies, so FG's step at CHOP's start reaches only their shared source node: 1.09 mV at the
first edge, against 0.57 mV there without the fast settle.

### A 0.42 um NMOS at L 20 at ss
With the activity detector's sinks drawn as nfet_01v8 W 0.42 L 20, the power-down operating
point failed every method at ss_cold (gmin, source stepping, the transient op), in every bench
that starts from power-down. With W 0.55, the next model bin, it converges as before; so does
W 1. The buffer's older W 0.42 devices are PMOS or shorter NMOS.

### The ramp stack on NB and FG too slow at ss_cold
An eight-device stack of W 0.55 L 20 NMOS on NB set FG's ramp: it added 88 um2 of gate to NB,
and at ss_cold it drew only 5 nA, so FG crossed NB 73 us after EN and the window read the fast
mode (the chopped current 2.4 uA over the static one). Fix: four devices, the first on NBS so the
stack only draws while CHOP toggles and the others on NB so its nodes are held: 10, 16 and 25
mV/us at ss_cold, tt and ff_hot.

### The window's length from an edge's interpolation
The chop bench's window is the fewest whole periods that last 4 us. Interpolated CHOP edges put
the periods up to 2.6 parts in 1e6 under 1 us (the last edge, on a coarser step), so
ceil(4 us / period - 1e-9) gave five periods instead of four, and the window started 49 us after
EN. Fix: a relative 1e-3 in whole_periods.

### The loop's gain fitted over a chopped record
The settled figure first took its gain from a least-squares line of each period's chopped offset
at VREF against INT - VI, over the chopped record from 12 us after EN. On seed 3 at ss_cold and
100 kHz it fitted 0.00047 against 0.062 to 0.068 on its neighbours: while the fast first settle
fades, the loop's own point moves, so the periods lie on no one line (INT - VI went from -26.7 to
-24.8 mV with the chopped offset near 0). Fix: the gain is fitted while the static loop settles
with CHOP held (the start run, 12 us after EN to CHOP's start), where nothing else moves.

### Edge glitches at the default tolerance, again
The entry above left the chop bench at ngspice's default reltol, reading high. With the window 50
us after EN the start case read 1.156 mV on seed 3 at ss_cold and 100 kHz, over the row's 1 mV:
one edge in the window read 0.4 mV deeper than the same edge a period before and after. Against
reltol 1e-5 (0.836 and 0.827 mV in the two cases) the default read 0.775 and 1.156, reltol 1e-4
0.872 and 0.875; on seed 2 the default read 0.963 for 0.676 mV, 1e-4 0.683. A larger trtol with
1e-4 read from 7% low to 22% high. Over the ten seeds at ss_cold the default read from half to
twice what 1e-4 read at 100 kHz and 300 kHz. At 1e-4 the chop bench took 163 s a run at 1 MHz
at tt, and a CI run of it was on its way past 40 minutes; with trtol 50 and KLU the whole CI run
took 31 min 45 s. Fix: reltol 1e-4 with trtol 100 (Newton's tolerance kept, the time step let
grow away from the edges), KLU, and a 50 ns step cap at 300 kHz and 1 MHz: seeds 1 to 3 at
ss_cold and 100 kHz read 0.524, 0.628 and 0.756 mV against 0.518, 0.676 and 0.836 at 1e-5
(trtol 50: 0.522, 0.627, 0.776), and the 1 MHz run at tt 0.37 mV in 54 s against 0.418 at 1e-5.
The chop rows without mismatch went to the ten samples as well (stricter, and no run without
mismatch is left). Not fixed: the bench reads up to 9% under 1e-5 at 100 kHz and about 11% under
at 1 MHz; the default read 20% under there (0.349 and 0.336 mV in the wake and start runs
against 0.417 and 0.418), and reltol 1e-5 took 727 s for that run with 13 others running, which
CI can't afford for the bench's 30 runs at 1 MHz.

### One edge of the window, from the clock's PULSE source
A CI run at cc65402 missed chop_ripple: 1.049 mV at ff_hot, 1 MHz, sample 7, in the wake case,
whose start case read 0.517 mV. One CHOP edge of the eight in the window (53 us) read -0.82 mV
against -0.29 mV for the same edge a period before and after; at reltol 1e-5 every edge read
-0.27 mV and the ripple 0.596 mV. With every node of the buffer saved, the phase generator's
nodes were already apart 1 to 3 ns into that edge, and ngspice's first steps into it were 0.88
and 1.12 ns against 0.2, 0.4 and 0.7 ns at the others: the PULSE source's corner there got no
cut of the step after a breakpoint. A scratch deck of the same clock on an RC showed it at 9 of
111 edges to 56 us (31, 34, 36, 39, 41, 44, 46, 51 and 53 us), and at none with the clock written
as a PWL of its edges. Tried first on the circuit: the output chopper making before it breaks
(its gates on the other phase's complement). It read 0.62 mV on that sample (0.614 at 1e-5), but
samples 4 and 5 then read 0.96 mV on the same edge, and at ss_cold, 100 kHz, seed 3 it read
0.780 against 0.756 mV (0.923 with the load chopper made before break as well), so the circuit
went back. Fix: the chop deck writes CHOP as a PWL of its edges, and the start run's step clock
sits a quarter step off them. The ten samples at ff_hot and 1 MHz then read 0.30 to 0.63 mV,
the wake and start cases of each within 0.03 mV (they had differed by up to 0.53 mV). The top
and supply benches keep a PULSE on CHOP: they read V_REF's level and the power-down current.

### make chop-long with CHOP still at 1 MHz
The PWL above held every edge in one source. `make chop-long` at a965113 then failed its 1 MHz
runs from 200 us: those need about 1640 values, ngspice's alter refused them ("too many args";
it took 968 and refused 1208 in a scratch deck), CHOP stayed at 0 V and the post-script refused
each run (CHOP swings 0.002 V against EN's 1.7 V). Fix: the edges are split between two PWL
sources in series, the first ending low, which holds about 480 edges (240 us at 1 MHz). On tt,
1 MHz, sample 1 the CI case then read 0.608 and 0.610 mV against 0.606 and 0.610 mV with one
source.

## Drawn blocks

Each block was drawn by its own Magic script and checked with `signoff run
signoff/tavref_NAME.toml`, then run in the whole circuit through a copy of tavref.toml with its
layout key (wake, ramp, brownout, supply, psrr, noise, trim, buf_pm, tmux and top at tt, ss_cold
and ff_hot, as each block's benches needed).

### Bias block: nodes pushed below VSS at wake
With the first layout wake_node_min missed at every corner: X2 reached -0.151, -0.176 and
-0.128 V at tt, ss_cold and ff_hot. At wake N2, NG, X1 and X2 float while VC and D2 fall by about
1 V, and the VC track ran 70 um beside the X2 and S1 tracks (about 6 fF each), while the M2
cascodes' full-length column metal added 16 fF from VC and D2 onto N2 (found by removing chosen
extracted capacitors in ngspice runs). Fix: MN1c beside the clamps with VC on metal2, so no VC
track runs over the mirror; metal1 cut back on the M2 cascodes' columns (16 to 9 fF); S1 and
S2N, held by R_S, used as shields between the copies and N2 and between NG and X1, X2:
-0.081, -0.089 and -0.080 V.

### Bias block: two LVS misses on the way
Giving MCS its own VDDA well moved the last clamp's drain past the VDDA bus's fixed end (an
open); the bus end now follows that drain. Reordering the tracks put the VC rail's via in S1's
drop (VC shorted to S1); the rail now joins left of the R_S drops.

### Start-up: a finger split into another model bin
To keep the row short, xmgc (7.5/8) was first drawn as three fingers of 2.5 um, and xms and xmgk
as eight of 2.5 um. The kit's models are binned by finger width, so xmgc left the W >= 7 um bin:
with that layout extracted the wake took 7.33, 8.51 and 6.11 us at tt, ss_cold and ff_hot and the
brownout 6.56 us at ss_cold (xmgc alone took the wake at tt from 6.1 to 6.7 us in a scratch copy
of the schematic). Fix: xmgc keeps one 7.5 um finger and xms and xmgk two of 10 um, as the
schematic has them, reaching up under the tracks; the tracks went 0.8 um apart, which also took
X's coupling to G from 7.7 to 4.2 fF.

### Start-up: MIM and latch-up rules
The first MIM position put its plates 0.87 um from the RD metal3 wire (capm.11 wants 1.34 um)
and a via2 under the plate; the sense PMOS, first three fingers 25 um wide, had p-diffusion more
than 15 um from an n-tap (Magic's LU.3). Fix: the MIM 1 um over with its VSS stack beside the
plate's contacts, and n-taps on both sides of the sense PMOS.

### Trim tree and test mux: DRC and LVS on the way
The VDDT via stack beside the tree's MIM sat 1.15 um from the plate (KLayout 1.2 um, Magic 1.34
um) with its metal3 pad under the minimum area: moved 0.9 um with a 0.5 x 0.6 um pad. In the mux
the via pads overhung the 0.3 um input buses and left notches of 0.11 to 0.135 um on metal2: the
buses went to 0.4 um. signoff's LVS refuses capacitors left in a drawn block's schematic, so
every inner wire-load estimate went, the tree's n-well estimate (cw_vddt) too: Magic's
extraction gives the well 120 aF/um2 to the substrate (85 fF for the 116 x 5.8 um well alone),
its own figure, which its tech file marks as not taken from the kit's extraction files.

### Block benches at the default tolerance
The tree's error at the default reltol read 0.55 uV at ss_cold, Newton's stopping tolerance and
not leakage; with reltol 1e-7 and vntol 1e-9 it reads 0.015 uV, and so does the mux bench. A
first limit of 100 uV on the tree's error made signoff flag the figure as likely in the wrong
unit; the row is 10 uV with the figure as printed.
