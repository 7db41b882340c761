# tavref

tavref is a 1.20 V reference hard macro for SKY130 on the 1.8 V core supply of a duty-cycled
radio. It wakes from power-down to within 1% in under 10 us, is trimmed once at 27 C by a
production tester through a serial test-access register, and drives 5 pF.

The core is a PMOS beta multiplier with a 1:4 pair in moderate-to-weak inversion. Its PTAT
current, copied through cascoded long-channel mirrors, runs down a res_high_po string into one
diode-connected pnp_05v5_W0p68L0p68, so V_REF = I_PTAT * L * R + V_d. Sixteen taps of the string
give the trim; a top load of like resistors from the string's top to ground takes a nearly
constant share of the copy, which brings the zero-slope voltage to 1.20 V. A two-stage Miller OTA
with a folded NMOS input pair buffers the chosen tap, and a test mux brings V_d, VPTAT or V_REF to
a test pin. The start-up senses G's own level and kicks G until the core carries about 0.4 of
I_PTAT; the buffer holds its output until a sense copy reports the core running (READY), so
V_REF rises once at wake and after a brown-out, with at most 0.6% overshoot at wake and on supply
ramps.

The core (pair, R, string, loads and pnp) is drawn in Magic and every whole-circuit figure below
runs on its capacitance extraction; the other blocks are schematics with estimated wire loads.

## Block diagram

```
  EN, FSTART ──► tavref_start ─────────────── READY ─────────────────────────────┐
                 level sense on G, kick MS on G,                                  │
                 G clamp in a dip, READY from CR                                  ▼
                      │ G, NG, CR                                         tavref_buf ──► VREF (5 pF)
                      ▼                                                   folded NMOS pair, Miller
  tavref_core ◄── G ── tavref_bias ──────── IB ─────────────────────────► 2nd stage, held until
  M1 (1) / M2 (4)      NMOS wide-swing mirror, VC = G - I*Rx,              READY; supply feedforward
  pfet pair, R,        cascoded copies: x1 into the string, x1/2 VPTAT,      ▲ VSEL
  string T0..T15,      x1/2 IB, x1/4 CR; drain clamps from VDDA              │
  top load, Q1 pnp                                                           │
      │ T0..T15 ───────► tavref_trim: 30-gate tree, wells on a filtered rail ┘
      │                    ▲ C[3:0]
      └ VD, VPTAT ───────► tavref_tmux: VD, VPTAT through gates; VREF through 4 kohm and a gate
                           ▲ SVD SPTAT SVREF                     ──► VTEST (tester 10 Mohm, 100 pF)
  tavref_tar (VDDD): TCK TDI TLD TRST_N ─► TDO; TRIM[3:0] or the override ─► C[3:0]; selects; FSTART
```

## Results

Every figure below is from one run of `bash .ci/run` (that is, `signoff run` on each configuration)
on a clean clone at commit 90ec86f, which took 1403 s on this machine's 8 cores (an earlier whole
run at 2c0c83a, before comment-only changes, gave the same figures in 1460 s). "Extracted core"
means the drawn core's capacitance extraction with the other blocks as schematics; "extracted core,
alone" is the drawn core's extraction in its own bench. Mismatch rows give the range of 10
fixed-seed samples at each corner, and the sigma row 30 samples at tt. Where a row has several
points (ramp lengths, dip depths and widths, codes), the worst is given. The project's own rows
come from the review of the first cut (the design review's third table, in doc/); their limits are
the project's.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| V_REF after trim at 27 C (vref_trim) | 1.188 to 1.212 V | 1.1990 V (code 8) | 1.2036 V (code 9) | 1.1976 V (code 7) | extracted core |
| drift after trim, box -40..85 C (drift) | at most 120 ppm/C | 48.2 | 53.6 | 47.4 | extracted core |
| V_REF after trim, mismatch (vref_trim_mismatch) | 1.188 to 1.212 V | 1.1961 to 1.2046 | 1.1963 to 1.2025 | 1.1958 to 1.2050 | extracted core |
| drift after trim, mismatch (drift_mismatch) | at most 120 ppm/C | at most 73.2 | at most 72.9 | at most 80.1 | extracted core |
| V_REF sigma before trim, stretch (vref_sigma) | at most 10 mV | 8.72 mV | | | extracted core |
| wake to 1% after EN (wake) | at most 10 us | 5.34 us | 6.20 us | 4.09 us | extracted core |
| settling after VDDA crosses 1.7 V, 1 us / 1 ms ramp (ramp) | at most 10 us | 3.71 / 0 us | 5.34 / 0 us | 3.35 / 0 us | extracted core |
| PSRR at 100 Hz (psrr) | at most -50 dB | -57.8 dB | -54.6 dB | -59.2 dB | extracted core |
| enabled VDDA current (idd_on) | at most 50 uA at tt | 24.4 uA | | | extracted core |
| power-down VDDA current, worse of FSTART 0 and 1 (idd_off) | at most 200 nA at ff_hot, 85 C | | | 2.50 nA | extracted core |
| buffer phase margin into 5 pF (buffer_pm) | at least 50 deg | 67.7 deg | 69.3 deg | 66.1 deg | extracted core |
| V_d at VTEST into 10 Mohm, stretch (vd_test) | at most 1 mV | 0.018 mV | 0.196 mV | 0.011 mV | extracted core |
| whole macro, register acting (function_tt, function) | 1.125 to 1.275 V | 1.1991 V | 1.1888 V | 1.2018 V | extracted core |
| I*R of the pair at 27 C (core_ir, the core's own row) | 71.7 to 93.2 mV | 84.38 mV | 83.34 mV | 85.96 mV | extracted core, alone |
| margin with VREF on the test pin, 10 Mohm and 100 pF (buffer_pm_tester) | at least 50 deg | 69.3 deg | 66.6 deg | 72.6 deg | extracted core |
| VTEST - V_REF on the VREF channel (vtest_error) | at most 1 mV | 0.57 mV | 0.65 mV | 0.50 mV | extracted core |
| V_REF's peak over its settled value at wake (wake_overshoot) | at most 5% | 0.00% | 0.19% | 0.00% | extracted core |
| the same on supply ramps of 1 us and 1 ms (ramp_overshoot) | at most 5% | 0.13% | 0.52% | 0.00% | extracted core |
| settling after a dip to 0.6 / 1.0 / 1.5 V for 1 / 20 us (brownout) | at most 10 us | 3.81 us | 4.43 us | 3.97 us | extracted core |
| V_REF's peak through those dips (brownout_overshoot) | at most 5% | 2.78% | 2.24% | 3.34% | extracted core |
| lowest V_d at wake (wake_vd_min) | at least -0.1 V | -0.010 V | -0.011 V | -0.008 V | extracted core |
| lowest of 47 bias and core nodes at wake (wake_node_min) | at least -0.1 V | -0.058 V | -0.070 V | -0.062 V | extracted core |
| lowest of those nodes, G included, in the dips (brownout_node_min) | at least -0.1 V | -0.050 V | -0.067 V | -0.032 V | extracted core |
| string copy after wake against its PTAT nominal (wake_core) | 0.5 to 1.5 | 1.00 | 0.92 | 1.12 | extracted core |
| current left in the kick switch after wake (startup_ms) | at most 20 nA | 0.003 nA | 0.000 nA | 0.10 nA | extracted core |
| model, register bench and flow rows | | not built | | | |

The drawn core: DRC clean, LVS matched by Netgen (the core's configuration, SIGNOFF PASS), 21689
um2. Both planted circuit faults and the layout fault are caught: MS's gate on EN by startup_ms
(80 to 154 uA), M2 with three units by core_ir (65.6 to 67.4 mV), an M2 source on VDDA by LVS.

The power-down figure is VDDA alone: the register's VDDD leakage is not simulated yet (see
signoff/pending). The ramp's 1 ms case is already settled when VDDA crosses 1.7 V. The thinnest
margins are the drift with mismatch at ff_hot (80.1 of 120 ppm/C), the V_REF sigma (8.72 of 10
mV) and, at the crossing of ss, -40 C, 1.7 V with low R and C, the lowest node at wake (-0.096 V
against -0.1 V; the crossings record in doc/, `make crossings` at commit 6f3ec45, where every
row is met).

Open in signoff/pending: the real-number model and its four rows, the register's own bench,
reset test and flow rows, the planted register fault, the register's VDDD leakage, the model
entry of the three-unit fault, and the datasheet.

## Set-up

The project needs `signoff`, the sign-off command installed on this machine (`signoff help` is its
manual), with ngspice 45 (XSPICE, d_cosim), Icarus Verilog, Magic, Netgen and KLayout, and the
SKY130 kit under $PDK_ROOT (default /opt/pdk). The last line of a `signoff run` is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which `make test` prints.

    make sim          # the whole macro at tt: the trim search, V_REF, the register's paths, the test pin
    make test         # what CI runs: build, unit tests, signoff run on each configuration, the pending list
    make layout       # draws the core into build/layout/tavref_core.gds (Magic, the kit's generators)
    make layout-plot  # redraws doc/tavref_core_layout.png from that GDS (KLayout)
    make crossings    # once, outside CI: the blocks' benches at the ranges' crossings, recorded in doc/

signoff/tavref.toml is the whole circuit; signoff/tavref_core.toml is the drawn core alone (DRC,
LVS by Netgen, extraction, its own row and two planted faults). While working, one bench at one
corner: `signoff sim signoff/tavref.toml wake --corner tt`.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA | supply | 1.7 to 1.9 V, the reference's supply |
| VDDD | supply | 1.7 to 1.9 V, the test-access register |
| VSS | ground | one ground, which also taps the substrate |
| EN | in | 1 runs, 0 powers down (VREF held low, the mux off) |
| TRIM[3:0] | in | trim code from fuses; 0 gives the lowest V_REF |
| VREF | out | 1.20 V into 5 pF |
| VTEST | out | off, V_d, VPTAT or VREF, into a 10 Mohm tester |
| TCK, TDI, TLD, TRST_N | in | register clock, data, update strobe, asynchronous reset (held low outside test) |
| TDO | out | register readback |

## Test-access register

TDI enters bit 0 on each rising TCK while TLD is low, and data moves towards bit 7; TDO is bit 7,
so the tester sends bit 7 first. A rising TCK with TLD high copies the word into the holding
register.

| bits | field |
|---|---|
| [1:0] | test channel: 0 off, 1 V_d, 2 VPTAT, 3 VREF |
| [2] | FSTART: holds the start-up kick on while EN is high (V_REF is not valid meanwhile) |
| [3] | trim override |
| [7:4] | trim code, used when the override is set; otherwise the TRIM pins set the code |

TRST_N low clears both registers. Outside test the SoC holds TRST_N low, so the TRIM pins set the
code.

## Trim rule and the test pin

The tester reads V_REF where it can: at VTEST with the VREF channel selected, into its 10 Mohm and
100 pF. It searches the code bit by bit from the top, keeping a bit while that reading at 27 C is
at or below 1.200 V, then takes whichever of that code and the next one up is nearer to 1.200 V,
a tie going to the lower code (benches/measure.py, used by the trim bench). The trim bench reads
its code table the same way; the row vref_trim is V_REF itself at the chosen code with the test
channel off, and the bench prints the pin's difference from it (vtest_diff_mv).

The VREF channel passes through about 4 kohm of poly and a transmission gate, which keeps the tester's cable
out of the buffer's loop; its DC error into 10 Mohm is under 1 mV (row vtest_error).

The row vd_test reads VTEST against V_d with the channel on, that is, against the V_d that the
tester's 10 Mohm has already loaded. V_d's source resistance is 14 to 18 kohm, so the load itself
moves V_d by 0.9 to 1.5 mV; the tmux bench prints that shift beside the row (vd_shift_mv). A
tester waits at least 100 us after selecting V_d before it reads: with the pin at 0 V, V_d is back
within 40 uV 56 us after the select at tt and 75 us at ss_cold (tmux bench's transient, failure
notes).

## Files

cells/ holds one leaf block a file, with tavref_analog and tavref wiring them; layout/ the core's
Magic script and its plot script; rtl/ the register; benches/ the decks, the trim command bench
and the measurement code; crossings/ the configuration and recorder for `make crossings`; tests/
the unit tests and, in tests/faults/, the planted faults; doc/ the failure notes, the design
review tables, the crossings' record and the plots.
