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
on a clean clone at commit 407c52d, which took 28 min 7 s on this machine's 8 cores (177 CPU
minutes). Both configurations end SIGNOFF PASS, and signoff/pending is empty. "Extracted core"
means the drawn core's capacitance extraction with the other blocks as schematics; "extracted
core, alone" is the drawn core's extraction in its own bench. "Model" figures come from the model
bench, which fits the real-number model to block runs of the extracted-core netlists at that
corner and runs it in Icarus with the register's RTL. "RTL" figures are the register in Icarus,
and "flow" the register's gate netlist after the stock OpenROAD flow. Mismatch rows give the
range or the worst of 10 fixed-seed samples at each corner, and the sigma row 30 samples at tt.
Where a row has several points (ramp lengths, dip depths and widths, codes, wakes, CHOP rates),
the worst is given. The model rows run at each corner's process, supply, R and C with the
temperature at 27 C, and sweep temperature themselves. The project's own rows come from the
design review (in doc/); their limits are the project's. The noise rows are estimates from
ngspice's .noise, a small-signal analysis at the operating point. Every row runs with CHOP held
low unless it names CHOP.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| V_REF after trim at 27 C (vref_trim) | 1.188 to 1.212 V | 1.1984 V (code 8) | 1.2030 V (code 9) | 1.1968 V (code 7) | extracted core |
| drift after trim, box -40..85 C (drift) | at most 120 ppm/C | 49.3 | 52.1 | 48.1 | extracted core |
| V_REF after trim, mismatch (vref_trim_mismatch) | 1.188 to 1.212 V | 1.1966 to 1.2048 | 1.1963 to 1.2044 | 1.1960 to 1.2046 | extracted core |
| drift after trim, mismatch (drift_mismatch) | at most 120 ppm/C | at most 65.4 | at most 64.7 | at most 71.8 | extracted core |
| V_REF sigma before trim, stretch (vref_sigma) | at most 10 mV | 5.86 mV | | | extracted core |
| wake to 1% after EN, worse of the first wake and one after 1 us off (wake) | at most 10 us | 6.00 us | 6.07 us | 5.18 us | extracted core |
| settling after VDDA crosses 1.7 V, 1 us / 1 ms ramp (ramp) | at most 10 us | 5.23 / 0 us | 5.73 / 0 us | 4.80 / 0 us | extracted core |
| PSRR at 100 Hz (psrr) | at most -50 dB | -62.1 dB | -59.0 dB | -62.5 dB | extracted core |
| enabled VDDA current, CHOP held (idd_on) | at most 50 uA at tt | 26.7 uA | | | extracted core |
| power-down current, VDDA plus the register's VDDD, worse of FSTART 0 and 1, CHOP at 1 MHz (idd_off) | at most 200 nA at ff_hot, 85 C | | | 15.9 nA | extracted core, register's gate netlist |
| buffer phase margin into 5 pF (buffer_pm) | at least 50 deg | 66.2 deg | 68.4 deg | 62.3 deg | extracted core |
| the same with CHOP held high (buffer_pm_phase2) | at least 50 deg | 66.1 deg | 68.5 deg | 62.3 deg | extracted core |
| V_d at VTEST into 10 Mohm, stretch (vd_test) | at most 1 mV | 0.018 mV | 0.196 mV | 0.011 mV | extracted core |
| whole macro, register acting, CHOP at 100 kHz (function_tt, function) | 1.125 to 1.275 V | 1.1984 V | 1.1883 V | 1.2008 V | extracted core |
| model against transistors at the trimmed code, -40..85 C (model_agreement) | at most 3 mV | 0.46 mV | 0.50 mV | 0.41 mV | model |
| code of the model's tester search against ngspice's (model_code) | 0 codes | 0 | 0 | 0 | model |
| the model's V_REF at its code (model_trim) | 1.188 to 1.212 V | 1.1984 V | 1.2030 V | 1.1968 V | model |
| failed checks of the model's bench (model_bench) | 0 | 0 | 0 | 0 | model |
| failed checks of the register's own bench (register_bench) | 0 | 0 | | | RTL |
| outputs unknown after reset (register_reset) | 0 bits | 0 | | | RTL |
| setup / hold slack, slow Liberty corner (flow_setup_slow, flow_hold_slow) | at least 0 ns | 6.40 / 0.836 ns | | | flow |
| setup / hold slack, fast Liberty corner (flow_setup_fast, flow_hold_fast) | at least 0 ns | 7.23 / 0.197 ns | | | flow |
| derate of those slacks (flow_derate) | at least 5% | 5% | | | flow |
| routing DRC / antenna violations (flow_drc, flow_antenna) | 0 | 0 / 0 | | | flow |
| I*R of the pair at 27 C (core_ir, the core's own row) | 71.7 to 93.2 mV | 84.27 mV | 83.25 mV | 85.82 mV | extracted core, alone |
| lowest V_DS - V_DSsat of MN1, MN2, MN1c, MN2c (mirror_margin) | at least 50 mV | 92.5 mV | 73.6 mV | 105.4 mV | extracted core |
| margin with VREF on the test pin, 10 Mohm and 100 pF (buffer_pm_tester) | at least 50 deg | 63.5 deg | 60.2 deg | 67.4 deg | extracted core |
| the same with CHOP held high (buffer_pm_tester_phase2) | at least 50 deg | 63.5 deg | 60.3 deg | 67.5 deg | extracted core |
| VTEST - V_REF on the VREF channel (vtest_error) | at most 1 mV | 0.55 mV | 0.65 mV | 0.49 mV | extracted core |
| V_REF's peak over its settled value at wake (wake_overshoot) | at most 5% | 0.00% | 0.00% | 0.01% | extracted core |
| the same on supply ramps of 1 us and 1 ms (ramp_overshoot) | at most 5% | 0.01% | 0.07% | 0.01% | extracted core |
| settling after a dip to 0.6 / 1.0 / 1.5 V for 1 / 20 us (brownout) | at most 10 us | 4.62 us | 4.50 us | 4.32 us | extracted core |
| V_REF's peak through those dips (brownout_overshoot) | at most 5% | 2.01% | 1.60% | 2.65% | extracted core |
| lowest V_d at wake (wake_vd_min) | at least -0.1 V | -0.009 V | -0.010 V | -0.007 V | extracted core |
| lowest of 43 bias and core nodes at wake (wake_node_min) | at least -0.1 V | -0.080 V | -0.081 V | -0.078 V | extracted core |
| lowest of those nodes, G included, in the dips (brownout_node_min) | at least -0.1 V | -0.006 V | -0.009 V | -0.005 V | extracted core |
| core's I*R after wake against its PTAT nominal (wake_core) | 0.5 to 1.5 | 1.00 | 1.00 | 1.00 | extracted core |
| current left in the kick switch after wake (startup_ms) | at most 20 nA | 0.003 nA | 0.000 nA | 0.13 nA | extracted core |
| V_REF noise, 0.1 to 10 Hz (noise_lf, noise_lf_cold, noise_lf_hot) | at most 35 / 35 / 40 uV rms | 27.7 uV | 24.9 uV | 29.9 uV | extracted core |
| V_REF noise, 10 Hz to 100 kHz (noise_band, noise_band_cold, noise_band_hot) | at most 160 / 160 / 185 uV rms | 152.6 uV | 136.5 uV | 163.1 uV | extracted core |
| one res_high_po unit's noise against sqrt(4kTR) (poly_noise) | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | kit |
| chopped ripple, peak to peak, 10 samples, 100 kHz / 1 MHz (chop_ripple) | at most 1 mV | 0.60 / 0.57 mV | 0.81 / 0.74 mV | 0.65 / 0.59 mV | extracted core |
| chopped \|mean V_REF - V_SEL\|, 10 samples, 100 kHz / 1 MHz (chop_mean) | at most 0.3 mV | 0.039 / 0.068 mV | 0.061 / 0.101 mV | 0.023 / 0.038 mV | extracted core |
| wake to 1% with CHOP running before EN, 100 kHz / 1 MHz (chop_wake) | at most 10 us | 5.96 / 6.04 us | 6.16 / 6.75 us | 5.15 / 5.19 us | extracted core |
| VDDA current, CHOP at 1 MHz (chop_idd) | at most 50 uA at tt | 28.5 uA | | | extracted core |
| 0.1 to 10 Hz noise, chopped, estimate, stretch (noise_lf_chop) | at most 35 uV rms | 27.48 uV | | | extracted core |

The drawn core: DRC clean, LVS matched by Netgen (the core's configuration), 21689 um2. Every
planted fault is caught: MS's gate on EN by startup_ms (201 to 297 uA), M2 with three units by
core_ir (65.3 to 67.0 mV) and by the model's trim, which its search can't bring above 1.134 to
1.143 V, an M2 source on VDDA by LVS, the register's override select inverted by register_bench
(6804 failed checks), and the chopper's phase generator not gated by EN by idd_off with CHOP
toggling (1847 nA at ff_hot, 85 C).

The buffer's low-noise mode: the chop bench wakes the macro with CHOP clocked from before EN and
reads the last whole CHOP periods about 200 us after EN, for 10 mismatch samples at each corner
and rate. The ripple is at most 0.81 mV peak to peak (ss_cold, 100 kHz), mostly glitches a few ns
wide at the chopper's edges, and |mean V_REF - V_SEL| at most 0.10 mV; with CHOP held, the same
samples' V_REF - V_SEL spreads over about 1.1 mV (the ripple loop's sense pair). Its noise gain
is small: the 0.1 to 10 Hz estimate goes from 27.74 to 27.48 uV rms at tt. The NMOS mirror is
degenerated (gm*R_S 3.0 at every corner): V_REF's noise came down from 72.9 to 27.7 uV rms (0.1
to 10 Hz) and from 296 to 153 uV rms (10 Hz to 100 kHz) at tt. The core's pair and R give 52.7%
of the noise power, the bias block 43.8%, the buffer 3.5%. The wake bench wakes the macro twice,
from power-down and again after EN was low for 1 us: the pair's and the copies' drains float in
power-down, so the wake depends on how long EN was low (doc/failures.md). The power-down row is
VDDA plus VDDD, the register being simulated as the flow's gate netlist on the kit's cell
netlists. The kit's Liberty puts that netlist's leakage at 642 nA at ff, 100 C, 1.95 V, against
12.1 nA from its transistors at ff_hot in ngspice; the row uses the ngspice figure, and the
datasheet gives both. The register is 88 cells after the flow (16 of them the flow's port
buffers and 3 clock buffers), against the plan's 40. The thinnest margins are the model's
decision margin at ff_hot (0.96 mV, printed beside code_diff), the band noise at tt (153 of 160
uV rms), the chopped ripple at ss_cold (0.81 of 1 mV) and, at the crossings, the buffer's margin
at ss_cold with low R and C (57.3 deg) and the mirror's margin at sf_cold; every crossing row is
met (`make crossings` at commit 4179412, doc/crossings.md). There the tt and ss_cold noise rows
are also judged at ff_hot with low supply, whose 176.5 uV rms meets the hot corner's 185.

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

Each bench's time in the run at 407c52d, per run at its slowest corner and summed over its runs
(wall time of each run, with eight running at once):

| bench | runs | slowest run | all runs |
|---|---|---|---|
| chop, 1 MHz | 33 | 144 s | 4061 s |
| trim | 53 | 76 s | 3148 s |
| chop, 100 kHz | 33 | 34 s | 923 s |
| model | 3 | 154 s | 446 s |
| brownout | 18 | 29 s | 331 s |
| top | 3 | 117 s | 312 s |
| supply | 2 | 87 s | 167 s |
| ramp | 6 | 43 s | 138 s |
| tmux | 3 | 29 s | 82 s |
| flow | 1 | 73 s | 73 s |
| wake | 3 | 20 s | 59 s |
| buf_pm | 3 | 21 s | 58 s |
| noise | 3 | 11 s | 29 s |
| psrr | 3 | 8 s | 22 s |
| noise_chop | 1 | 21 s | 21 s |
| tar | 1 | 0.1 s | 0.1 s |
| core (drawn core alone) | 3 | 12 s (all runs) | |

The tavref configuration's rows took 1289 s and its four faults 326 s, the core's rows 12 s and
its two faults 13 s. The bench runs add up to about 9,900 s and the whole run to 177 CPU
minutes, so a 2-core machine needs about 90 minutes. The chop bench is two thirds of it: each of
its runs wakes the macro twice and runs about 200 us with CHOP clocked, which the ripple loop
needs to settle, at a 20 ns step at 1 MHz that resolves the edge glitches. A first whole run at
commit b91fdfb took 32 min 36 s (1 MHz in the top bench, a 20 ns step at 100 kHz); its figures
match these except the 100 kHz ripple, within 0.09 mV.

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
fit. At tt, 27 C it gives V_d0 0.7596 V, V_u 9.144 mV, V_os -0.098 mV, S 0.075 %/V, a wake delay
of 3.21 us with a 0.61 us time constant, channels of 4.48, 16.2 and 233 kohm for V_REF, V_d and
VPTAT, and a chopped mean of -1.3 uV with 0.34 mV of ripple (CI run at 407c52d).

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
