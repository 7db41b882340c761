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
and a weaker MS (0.42/2) brought tt and ss_cold to -0.2 V and -0.1 V; ff_hot still reaches -0.57 V
at VD for about 0.5 us. The core recovers, but the substrate diodes conduct briefly; this is still
open.

### V_REF overshoots during wake
The kick pulls G below its working point (0.6 V against 0.69 V at tt) before the sense copy turns
it off, so the string copy briefly carries several times I_PTAT: in the wake bench at tt V_REF
reaches 1.50 V about 2 us after EN and settles to 1% at 5.15 us (5.96 us at ss_cold). The row is
met with margin, but the overshoot reaches the macro's user; this is still open.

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

## Register and top bench

### Register not reset when TRST_N is low from time zero
In Icarus under d_cosim the inputs start at 0 before the flip-flops wait on their edges, so a
TRST_N held low from the start gave no falling edge; the flip-flops stayed unknown and C read 0
instead of TRIM. Fix: TRST_N also gates the output fields, and the top bench gives TRST_N a
falling edge at 10 ns, as a power-on reset would.
