# tavref

tavref is a 1.20 V reference hard macro for SKY130 on the 1.8 V core supply of a duty-cycled
radio. It wakes from power-down to within 1% in under 10 us, is trimmed once at 27 C by a
production tester through a serial test-access register, and drives 5 pF.

The core is a PMOS beta multiplier with a 1:4 pair in moderate-to-weak inversion and a
source-degenerated NMOS wide-swing mirror. Its PTAT current, copied through cascoded
long-channel mirrors, runs down a res_high_po string into one
diode-connected pnp_05v5_W0p68L0p68, so V_REF = I_PTAT * L * R + V_d. Sixteen taps of the string
give the trim; a top load of like resistors from the string's top to ground takes a nearly
constant share of the copy, which brings the zero-slope voltage to 1.20 V. A two-stage Miller OTA
with a folded NMOS input pair buffers the chosen tap, and a test mux brings V_d, VPTAT or V_REF to
a test pin. The start-up senses G's own level and kicks G until the core carries about half of
I_PTAT; the buffer holds its output until a sense copy reports the core running (READY), so
V_REF rises once at wake and after a brown-out, with at most 0.6% overshoot at wake and on supply
ramps.

A clock on CHOP (100 kHz to 1 MHz) puts the buffer in its low-noise mode: choppers swap its input
pair, top sources and load mirror every half period, and a ripple reduction loop (a chopped sense
pair, a demodulator clocked about 150 ns after the choppers, a Miller integrator and a correction
pair into the folding nodes) cancels the offset that the follower, crossing over above CHOP,
would otherwise turn into a square wave at VREF. The loop settles within 50 us of EN, or of
CHOP's first edge while the macro runs: for about 20 us four more sense tail and integrator load
units give it five times the sense side's current, then fade out over a few us, so what is left
is the slow loop's small triangle. The same loop runs with CHOP held, as a slow servo of V_REF to
its own sense pair. The mode's gain is in the buffer's offset, not in noise: the core and the
bias block make 96.5% of the output noise (datasheet, Low-noise mode).

Five of the six analog blocks are drawn in Magic from the kit's generators: the core (pair, R,
string, loads and pnp), the bias block, the start-up, the trim tree and the test mux. Every
whole-circuit figure below runs on their capacitance extraction; the buffer is still a schematic
with estimated wire loads, and so are the wires between blocks (in tavref_analog).

## Block diagram

```
  EN, FSTART ──► tavref_start ─────────────── READY ─────────────────────────────┐
                 level sense on G, kick MS on G,                                  │
                 G clamp in a dip, READY from CR                                  ▼
                      │ G, NG, CR                                         tavref_buf ──► VREF (5 pF)
                      ▼                                                   folded NMOS pair, Miller
  tavref_core ◄── G ── tavref_bias ──────── IB ─────────────────────────► 2nd stage, held until
  M1 (1) / M2 (4)      NMOS wide-swing mirror, R_S, VC = G - I*Rx,         READY; supply feedforward
  pfet pair, R,        cascoded copies: x1 into the string, x1/2 VPTAT,      ▲ VSEL
  string T0..T15,      x1/2 IB, x1/4 CR; drain clamps from VDDA              │
  top load, Q1 pnp                                                           │
      │ T0..T15 ───────► tavref_trim: 30-gate tree, wells on a filtered rail ┘
      │                    ▲ C[3:0]
      └ VD, VPTAT ───────► tavref_tmux: VD, VPTAT through gates; VREF through 4 kohm and a gate
                           ▲ SVD SPTAT SVREF                     ──► VTEST (tester 10 Mohm, 100 pF)
  tavref_tar (VDDD): TCK TDI TLD TRST_N ─► TDO; TRIM[3:0] or the override ─► C[3:0]; selects; FSTART
  CHOP (VDDD) ─► tavref_buf: chopper phases gated by EN, ripple reduction loop with a fast first
                 settle while CHOP toggles (activity detector, FG ramp, four more sense units)
  drawn (Magic, extracted): core, bias, start, trim, tmux; schematic: buf, wires between blocks
```

## Results

Every figure below is from one run of `bash .ci/run` (that is, `signoff run` on each configuration)
on a clean clone at commit 28ab5a1, which took 40 min 32 s on this machine's 8 cores. Every
configuration ends SIGNOFF PASS, and signoff/pending holds only the buffer's two drawing items (D2
and D3 of the design review, under keys with no colon). Later commits change documents, plots
(redrawn from that run), comments and the model's default parameters only; a whole run at 91980fb
gave the same worst figure on every row. "Extracted" means that the drawn core, bias block,
start-up, trim tree and test mux run as their capacitance extractions, with the buffer and the
wires between blocks as schematics; "extracted, alone" is a drawn block's extraction in its own
configuration's bench. "Model" figures come from the model bench, which fits the real-number model
to block runs of the extracted netlists at that corner and runs it in Icarus with the register's
RTL. "RTL" figures are the register in Icarus, and "flow" the register's gate netlist after the
stock OpenROAD flow. Mismatch rows give the range or the worst of 10 fixed-seed samples at each
corner, and the sigma row 30 samples at tt. Where a row has several points (ramp lengths, dip
depths and widths, codes, wakes, CHOP rates), the worst is given; the chopped rows give the worst
at 100 kHz / 300 kHz / 1 MHz. The model rows run at each corner's process, supply, R and C with the
temperature at 27 C, and sweep temperature themselves. The project's own rows come from the design
review (in doc/); their limits are the project's. The noise rows are estimates from ngspice's
.noise, a small-signal analysis at the operating point. Every row runs with CHOP held low unless it
names CHOP.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| V_REF after trim at 27 C (vref_trim) | 1.188 to 1.212 V | 1.1987 V (code 8) | 1.2026 V (code 9) | 1.1979 V (code 7) | extracted |
| drift after trim, box -40..85 C (drift) | at most 120 ppm/C | 49.6 | 51.8 | 48.3 | extracted |
| V_REF after trim, mismatch (vref_trim_mismatch) | 1.188 to 1.212 V | 1.1978 to 1.2044 | 1.1990 to 1.2046 | 1.1970 to 1.2037 | extracted |
| drift after trim, mismatch (drift_mismatch) | at most 120 ppm/C | at most 64.7 | at most 71.2 | at most 62.6 | extracted |
| V_REF sigma before trim, stretch (vref_sigma) | at most 10 mV | 5.77 mV | | | extracted |
| wake to 1% after EN, worse of the first wake and one after 1 us off (wake) | at most 10 us | 6.25 us | 6.37 us | 5.31 us | extracted |
| settling after VDDA crosses 1.7 V, 1 us / 1 ms ramp (ramp) | at most 10 us | 5.24 / 0 us | 6.14 / 0 us | 4.78 / 0 us | extracted |
| PSRR at 100 Hz, worst of the 16 codes (psrr) | at most -50 dB | -59.8 dB | -57.5 dB | -60.1 dB | extracted |
| the same with each corner at VDDA = VDDD = 1.7 V (psrr_low_supply) | at most -50 dB | -56.0 dB | -57.5 dB | -51.9 dB | extracted |
| enabled VDDA current, CHOP held (idd_on) | at most 50 uA at tt | 27.4 uA | | | extracted |
| power-down current, VDDA plus the register's VDDD, worse of FSTART 0 and 1, CHOP at 1 MHz (idd_off) | at most 200 nA at ff_hot, 85 C | | | 17.2 nA | extracted, register's gate netlist |
| buffer phase margin into 5 pF (buffer_pm) | at least 50 deg | 66.2 deg | 68.5 deg | 62.3 deg | extracted |
| the same with CHOP held high (buffer_pm_phase2) | at least 50 deg | 66.2 deg | 68.5 deg | 62.2 deg | extracted |
| V_d at VTEST into 10 Mohm, stretch (vd_test) | at most 1 mV | 0.018 mV | 0.199 mV | 0.011 mV | extracted |
| whole macro, register acting, CHOP at 100 kHz (function_tt, function) | 1.125 to 1.275 V | 1.1988 V | 1.1880 V | 1.2020 V | extracted |
| model against transistors at the trimmed code, -40..85 C (model_agreement) | at most 3 mV | 0.45 mV | 0.50 mV | 0.41 mV | model |
| code of the model's tester search against ngspice's (model_code) | 0 codes | 0 | 0 | 0 | model |
| the model's V_REF at its code (model_trim) | 1.188 to 1.212 V | 1.1987 V | 1.2026 V | 1.1979 V | model |
| failed checks of the model's bench (model_bench) | 0 | 0 | 0 | 0 | model |
| failed checks of the register's own bench (register_bench) | 0 | 0 | | | RTL |
| outputs unknown after reset (register_reset) | 0 bits | 0 | | | RTL |
| setup / hold slack, slow Liberty corner (flow_setup_slow, flow_hold_slow) | at least 0 ns | 6.40 / 0.836 ns | | | flow |
| setup / hold slack, fast Liberty corner (flow_setup_fast, flow_hold_fast) | at least 0 ns | 7.23 / 0.197 ns | | | flow |
| derate of those slacks (flow_derate) | at least 5% | 5% | | | flow |
| routing DRC / antenna violations (flow_drc, flow_antenna) | 0 | 0 / 0 | | | flow |
| I*R of the pair at 27 C (core_ir, the core's own row) | 71.7 to 93.2 mV | 84.33 mV | 83.31 mV | 85.89 mV | extracted, alone |
| lowest V_DS - V_DSsat of MN1, MN2, MN1c, MN2c (mirror_margin) | at least 50 mV | 93.7 mV | 74.6 mV | 106.8 mV | extracted |
| the same with each corner at 1.7 V (mirror_margin_low_supply) | at least 50 mV | 92.8 mV | 74.6 mV | 68.3 mV | extracted |
| the same in the bias block's own bench (bias_mirror_margin) | at least 50 mV | 93.7 mV | 74.6 mV | 106.8 mV | extracted, alone |
| current left in the kick switch after wake, the start-up's own bench (start_ms) | at most 20 nA | 0.003 nA | 0.000 nA | 0.13 nA | extracted, alone |
| VSEL against the selected tap, every code, the tree's own bench (tree_error) | at most 10 uV | at most 0.059 uV | | | extracted, alone |
| VTEST against its source on each channel, the mux's own bench (pin_error) | at most 1 mV | at most 0.62 mV | | | extracted, alone |
| margin with VREF on the test pin, 10 Mohm and 100 pF (buffer_pm_tester) | at least 50 deg | 63.6 deg | 60.1 deg | 67.7 deg | extracted |
| the same with CHOP held high (buffer_pm_tester_phase2) | at least 50 deg | 63.6 deg | 60.1 deg | 67.7 deg | extracted |
| VTEST - V_REF on the VREF channel (vtest_error) | at most 1 mV | 0.55 mV | 0.65 mV | 0.49 mV | extracted |
| V_REF's peak over its settled value at wake (wake_overshoot) | at most 5% | 0.00% | 0.00% | 0.01% | extracted |
| the same on supply ramps of 1 us and 1 ms (ramp_overshoot) | at most 5% | 0.01% | 0.01% | 0.01% | extracted |
| settling after a dip to 0.6 / 1.0 / 1.5 V for 1 / 20 us (brownout) | at most 10 us | 4.54 us | 4.58 us | 4.24 us | extracted |
| V_REF's peak through those dips (brownout_overshoot) | at most 5% | 2.19% | 1.94% | 2.68% | extracted |
| lowest V_d at wake (wake_vd_min) | at least -0.1 V | -0.011 V | -0.013 V | -0.010 V | extracted |
| lowest of 41 bias and core nodes at wake (wake_node_min) | at least -0.1 V | -0.079 V | -0.087 V | -0.075 V | extracted |
| lowest of those nodes, G included, in the dips (brownout_node_min) | at least -0.1 V | -0.007 V | -0.023 V | -0.005 V | extracted |
| core's I*R after wake against its PTAT nominal (wake_core) | 0.5 to 1.5 | 1.00 | 1.00 | 1.00 | extracted |
| current left in the kick switch after wake (startup_ms) | at most 20 nA | 0.003 nA | 0.000 nA | 0.13 nA | extracted |
| V_REF noise, 0.1 to 10 Hz (noise_lf, noise_lf_cold, noise_lf_hot) | at most 35 / 35 / 40 uV rms | 27.5 uV | 24.7 uV | 29.7 uV | extracted |
| V_REF noise, 10 Hz to 100 kHz (noise_band, noise_band_cold, noise_band_hot) | at most 160 / 160 / 185 uV rms | 151.8 uV | 135.5 uV | 162.5 uV | extracted |
| one res_high_po unit's noise against sqrt(4kTR) (poly_noise) | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | kit |
| chopped ripple, peak to peak, from 50 us after EN (chop_ripple) | at most 1 mV | 0.82 / 0.76 / 0.73 mV | 0.94 / 0.91 / 0.68 mV | 0.87 / 0.84 / 0.84 mV | extracted |
| chopped \|mean V_REF - V_SEL\|, from 50 us after EN (chop_mean) | at most 0.3 mV | 0.023 / 0.028 / 0.047 mV | 0.037 / 0.039 / 0.040 mV | 0.028 / 0.037 / 0.041 mV | extracted |
| change of INT - VI over that window, referred to V_REF (chop_settled) | at most 0.05 mV | 0.003 / 0.003 / 0.004 mV | 0.011 / 0.007 / 0.008 mV | 0.001 / 0.001 / 0.002 mV | extracted |
| the same three from 50 us after CHOP starts on the settled static loop (chop_start_ripple) | at most 1 mV | 0.82 / 0.76 / 0.73 mV | 0.99 / 0.90 / 0.77 mV | 0.88 / 0.83 / 0.81 mV | extracted |
| (chop_start_mean) | at most 0.3 mV | 0.023 / 0.030 / 0.047 mV | 0.037 / 0.039 / 0.041 mV | 0.028 / 0.037 / 0.041 mV | extracted |
| (chop_start_settled) | at most 0.05 mV | 0.002 / 0.005 / 0.001 mV | 0.006 / 0.006 / 0.007 mV | 0.002 / 0.001 / 0.005 mV | extracted |
| wake to 1% with CHOP running before EN (chop_wake) | at most 10 us | 6.58 / 6.71 / 6.74 us | 7.07 / 7.31 / 7.79 us | 5.70 / 5.50 / 5.74 us | extracted |
| VDDA current, CHOP at 1 MHz (chop_idd) | at most 50 uA at tt | 30.1 uA | | | extracted |
| 0.1 to 10 Hz noise, chopped, estimate, stretch (noise_lf_chop) | at most 35 uV rms | 27.24 uV | | | extracted |

Drawn blocks, each DRC clean in the kit's KLayout deck and Magic's rules and matched to its
schematic by Netgen (its own configuration), against the plan's area budgets:

| block | area | budget |
|---|---|---|
| tavref_core | 21689 um2 | |
| tavref_bias | 5480 um2 | 8000 um2 |
| tavref_start | 7637 um2 | 9000 um2 |
| tavref_trim | 5204 um2 | 6000 um2 |
| tavref_tmux | 683 um2 | 2000 um2 |

Every planted fault is caught: MS's gate on EN, drawn into the start-up's layout as well, by
startup_ms (141 to 216 uA) and by the start-up's own start_ms (141 to 216 uA); M2 with three units
by core_ir (65.4 to 67.1 mV) and by the model's trim, which its search can't bring above 1.134 to
1.144 V; an M2 source on VDDA by LVS; the register's override select inverted by register_bench
(6804 failed checks); and the chopper's phase generator not gated by EN by idd_off with CHOP
toggling (33.9 uA at ff_hot, 85 C).

The buffer's low-noise mode: each run of the chop bench wakes the macro with CHOP clocked from
before EN and judges the whole CHOP periods from 50 us after EN (4 us at 1 MHz, 2 periods at 100
and 300 kHz), then wakes it again with CHOP held, starts CHOP 98 us after EN on the settled static
loop and judges the periods from 50 us after CHOP's first edge; 10 mismatch samples at each corner
and rate. The ripple is at most 0.99 mV peak to peak (ss_cold, 100 kHz, one sample, from CHOP's
start), mostly glitches a few ns wide at the chopper's edges, |mean V_REF - V_SEL| at most 0.047
mV, and the ripple loop's integrator moves by at most 0.011 mV (referred to V_REF) over a window;
with CHOP held, the same samples' V_REF - V_SEL spreads from -1.21 to +0.62 mV (the ripple loop's
sense pair). `make chop-long` (doc/chop_long.md, at 426a415) reads the same rows at ss_cold from
200 us on as well: the worst ripple is 0.762 mV early against 0.753 mV late, and four of the 60
ripple readings, all under 0.43 mV, read 0.02 to 0.07 mV below their late value. The noise gain is
small: the 0.1 to 10 Hz estimate goes from 27.51 to 27.24 uV rms at tt. The NMOS mirror is
degenerated (gm*R_S 3.0 at every corner); undegenerated, it gave V_REF 72.9 uV rms from 0.1 to 10
Hz and 296 uV rms from 10 Hz to 100 kHz at tt (failure notes). The wake bench wakes the macro
twice, from power-down and again after EN was low for 1 us: the pair's and the copies' drains float
in power-down, so the wake depends on how long EN was low (doc/failures.md). The power-down row is
VDDA plus VDDD, the register being simulated as the flow's gate netlist on the kit's cell netlists.
The kit's Liberty puts that netlist's leakage at 642 nA at ff, 100 C, 1.95 V, against 12.1 nA from
its transistors at ff_hot in ngspice; the row uses the ngspice figure, and the datasheet gives
both. The register is 88 cells after the flow (16 of them the flow's port buffers and 3 clock
buffers), against the plan's 40. The thinnest margins are the chopped ripple (0.99 of 1 mV, sample
7 at ss_cold and 100 kHz), the band noise at tt (151.8 of 160 uV rms), PSRR with fast devices at
1.7 V and 85 C (-51.9 of -50 dB, code 15), the trim's decision at ff_hot (1.200 V lies 2.11 mV from
the midpoint of the codes that bracket it) and, at the crossings, the buffer's margin at ss_cold
with low R and C (57.4 deg) and the mirror's margin at sf_cold (68 mV). `make crossings` ran at
commit a965113 (doc/crossings.md), before Rx and the dip clamp changed, and met every row except
the tt and ss_cold band-noise rows judged at ff_hot with low supply, whose 176.3 uV rms meets the
hot corner's 185; at this circuit only the psrr bench ran at the crossings (signoff sim on
crossings/tavref_crossings.toml, schematic blocks, 2b6a150): PSRR -54.6 dB or better at each of the
four crossings.

### Operating points and bench times

Every operating point of the whole macro fails Newton from zero, and ngspice's gmin and source
stepping fail too; failed source stepping leaves 1 pS from every node to ground in ngspice's
matrix, which moved V_REF by 0.08 mV (doc/failures.md). The benches therefore never step: psrr,
noise and buf_pm (once for each code) find the state by a transient op with Newton off
(`optran 0 0 0`), set the seeds of benches/running.inc to it and go on by Newton; the trim and
model benches seed Newton with the state at 27 C and then with each op's own; brownout and the
core's bench use the transient op alone, which signoff notes as a fallback. The dc sweep of
VDDA that once landed 1.1 mV low at VD was this shunt; line regulation is taken from transients
(datasheet).

Each bench's time in the run at 28ab5a1, per run at its slowest corner and summed over its
runs (wall time of each run, with eight running at once):

| bench | runs | slowest run | all runs |
|---|---|---|---|
| trim | 53 | 147 s | 5867 s |
| chop, 1 MHz | 30 | 120 s | 3194 s |
| chop, 300 kHz | 30 | 49 s | 1317 s |
| chop, 100 kHz | 30 | 30 s | 787 s |
| brownout | 18 | 70 s | 839 s |
| model | 3 | 248 s | 731 s |
| top | 3 | 173 s | 475 s |
| ramp | 6 | 96 s | 310 s |
| psrr | 6 | 59 s | 274 s |
| supply | 2 | 104 s | 206 s |
| wake | 3 | 54 s | 152 s |
| buf_pm | 3 | 50 s | 144 s |
| tmux | 3 | 44 s | 127 s |
| flow | 1 | 107 s | 107 s |
| noise_chop | 1 | 55 s | 55 s |
| noise | 3 | 21 s | 55 s |
| tar | 1 | under 1 s | under 1 s |

The tavref configuration's rows took 1902 s and its four faults 362 s; the five drawn blocks'
configurations took 8 to 53 s each. The bench runs add up to about 14,600 s, so a 2-core machine
needs about two hours at this run's speed. The psrr bench runs every code, at each corner's own
supply and at 1.7 V. The machine's speed moves between runs: the trim bench took 4449 s in all
at a965113 and 5867 s here with the same decks, while its nominal run at ff_hot took the same
time on the circuits before and after Rx changed, run side by side. The chop bench is a third of
the bench time: each of its runs wakes the macro with CHOP clocked and runs 56 us (1 MHz) to 83
us (100 kHz), then wakes it again and runs 154 to 173 us with CHOP started at 100 us, at a 50 ns
step cap at 300 kHz and 1 MHz that resolves the edge glitches. The trim bench is 40%: 53 runs of
a 16-code table and a 26-point temperature sweep at reltol 1e-6, tight enough to decide codes
2.1 mV from the midpoint.

## Set-up

The project needs `signoff`, the sign-off command installed on this machine (`signoff help` is its
manual), with ngspice 45 (XSPICE, d_cosim), Icarus Verilog, Magic, Netgen and KLayout, and the
SKY130 kit under $PDK_ROOT (default /opt/pdk). The last line of a `signoff run` is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which `make test` prints.

    make sim          # the whole macro at tt: the trim search, V_REF, the register's paths, the test pin
    make test         # what CI runs: build, unit tests, signoff run on each configuration, the pending list
    make layout       # draws every drawn block into build/layout/NAME.gds (Magic, the kit's generators)
    make layout-plot  # redraws doc/tavref_layout.png from those GDS files (KLayout)
    make crossings    # once, outside CI: the blocks' benches at the ranges' crossings, recorded in doc/
    make chop-long    # once, outside CI: the chopped rows at ss_cold read 50 and 200 us on, in doc/
    make sweep        # outside CI: the model over every code, corner, temperature and supply, in doc/
    make plots        # the datasheet's curves from a signoff output folder (OUT=, default CI's)
    make tar          # the register's own Icarus bench and reset test
    make flow         # the register through the stock OpenROAD flow; rewrites its gate netlist

signoff/tavref.toml is the whole circuit. Each drawn block has its own configuration of kind
analog, signoff/tavref_NAME.toml for core, bias, start, trim and tmux: DRC in KLayout and Magic,
LVS by Netgen, extraction and one row on the block alone from a short bench (the core's with two
planted faults, the start-up's with one). While working, one bench at one corner:
`signoff sim signoff/tavref.toml wake --corner tt`.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA | supply | 1.7 to 1.9 V, the reference's supply |
| VDDD | supply | 1.7 to 1.9 V, the test-access register |
| VSS | ground | one ground, which also taps the substrate |
| EN | in | 1 runs, 0 powers down (VREF held low, the mux off) |
| CHOP | in | low-noise mode: a clock of 100 kHz to 1 MHz (50% duty) chops the buffer; held at either level the buffer runs unchopped |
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
code. In the top netlist the register runs as its RTL in Icarus through d_cosim, which sees no
edge from a TRST_N that is low from time 0, so a deck must lower TRST_N after time 0 (the top
bench does so at 10 ns); otherwise every register output is unknown, half of VDDD at the
bridges, from TRST_N's rise until the first word is loaded.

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

## Model

model/tavref_model.sv is the macro's real-number view for SoC simulation (Icarus, -g2012). Once
the wake delay after EN has passed, V_REF settles with one time constant towards

    V_REF = [V_d(T) + (N_S + code) * V_u(T) + V_os(T)] * (1 + S * (VDDA - 1.8))

with V_d a junction on a PTAT current (V_d0 at 27 C, its 0 K intercept and a curvature term in
U_T ln(T/T0)), V_u the tap step with a resistor's first and second temperature coefficients,
N_S = 40 string units below T0, V_os the buffer's offset and S the line sensitivity. VTEST
follows the selected channel's source resistance into the tester's 10 Mohm and 100 pF, and
V_REF is not valid while FSTART is held. While CHOP toggles (its last two edges within 10 us of
each other and of now), V_os gives way to the chopped mode's fitted mean and V_REF carries its
fitted ripple as a square wave at CHOP's rate; the ripple loop's settling after EN is not
modelled. The parameters' defaults are the fit at tt; the model bench prints every corner's
fit. At tt, 27 C it gives V_d0 0.7596 V, V_u 9.151 mV, V_os -0.089 mV, S 0.079 %/V, a wake delay
of 3.49 us with a 0.60 us time constant, channels of 4.45, 16.2 and 232 kohm for V_REF, V_d and
VPTAT, and a chopped mean of -1.3 uV with 0.35 mV of ripple (CI run at 28ab5a1).

The model bench (benches/model.py) runs tavref_analog in ngspice at its corner: the code table at
VTEST at 27 C, the chosen code's V_REF and channels, VDDA at 1.7 and 1.9 V, one operating point
every 5 C from -40 to 85 C, a wake transient and a 62 us wake with CHOP at 1 MHz. It fits the model and runs Icarus on the model,
the register's RTL and model/tavref_model_tb.sv, which trims the model as a tester would
through TCK, TDI and TLD. `make sweep` takes the model over every code, corner, temperature and
supply and over EN timing; its record is doc/sweep.md.

## Register hardening

rtl/tavref_tar.sv goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd (flow/config.mk,
flow/tavref_tar.sdc with TCK at 20 ns and a 5% derate, `make flow`), timed at the slow
(ss_n40C_1v60) and fast (ff_100C_1v95) Liberty corners. The flow bench runs it again in CI and
fails if flow/tavref_tar.spice, the generated gate netlist that the supply bench simulates on
VDDD, differs from what the flow makes. The register's own testbench (rtl/tavref_tar_tb.sv,
`make tar`) checks every word against every TRIM code, TDO bit by bit, outputs that move only on
the strobe, TRST_N at every point of a write, and unknown outputs after reset.

## Files

cells/ holds one leaf block a file, with tavref_analog and tavref wiring them; layout/ a Magic
script for each drawn block, the drawing primitives they share (draw.tcl) and the plot script;
rtl/ the register and its own testbench; model/ the
real-number model, its tester testbench, the sweep's testbench and its recorder; flow/ the
register's flow configuration, SDC, script and its generated gate netlist; benches/ the decks,
the trim and model command benches, the register's bench, the measurement code and the recorder
of `make chop-long`; crossings/
the configuration and recorder for `make crossings`; tests/ the unit tests, their inputs in
tests/cases/ and, in tests/faults/, the planted faults; doc/ the datasheet and its plotting
script, the failure notes, the design review tables, the records of the crossings, of the
chopped mode read late and of the model sweep, and the plots.
