# tavref

tavref is a 1.20 V reference hard macro for SKY130 on the 1.8 V core supply of a duty-cycled
radio. It wakes from power-down to within 1% in under 10 us, is trimmed once at 27 C by a
production tester through a serial test-access register, and drives 5 pF.

The core is a PMOS beta multiplier with a 1:4 pair in moderate-to-weak inversion. Its PTAT
current, copied through cascoded long-channel mirrors, runs down a res_high_po string into one
diode-connected pnp_05v5_W0p68L0p68, so V_REF = I_PTAT * L * R + V_d. Sixteen taps of the string
give the trim; a top load of like resistors from the string's top to ground takes a nearly
constant share of the copy, which brings the zero-slope voltage to 1.20 V. A two-stage Miller OTA
with a folded NMOS input pair buffers the chosen tap, and a transmission-gate mux brings V_d,
VPTAT or V_REF to a test pin.

## Block diagram

```
 VDDA ──┬──────────────┬────────────────┬──────────────────────────────────────────────┐
        │ tavref_start │ tavref_bias    │ cascoded copies of I_PTAT                     │
 EN  ──►│ sense on NG, │ NMOS wide-     ├─ x1 ──► T15 (string top)  tavref_trim        │ tavref_buf
 FSTART │ kick on VC,  │ swing mirror,  ├─ x1/2 ► VPTAT             30-TG tree          │ folded NMOS pair,
        │ power-down   │ VC = G - I*Rx  ├─ x1/2 ► IB ──────────┐     T0..T15 ─► VSEL ────┴► Miller 2nd stage ─► VREF
        └──────────────┘                                      └──────────────────────────► (follower)        (5 pF)
 tavref_core: M1 (1) / M2 (4) pfet pair + dummies, R, string T0..T15, top load, VPTAT load, Q1 pnp ─► VD
 tavref_tmux: TGs VD / VPTAT / VREF gated by EN ────────────────────────────────────────────────► VTEST (10 Mohm)
 tavref_tar (VDDD): TCK TDI TLD TRST_N ─► TDO;  TRIM[3:0] ─► C[3:0];  SVD SPTAT SVREF;  FSTART
```

## Results

Every figure below is from the schematic (no block is drawn yet), simulated by
`signoff sim signoff/tavref.toml BENCH --corner CORNER` at commit c00ea7a. The trim rows'
mismatch figures come from 10 fixed-seed samples (30 for the sigma) at the corner named.

| row | specification | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| V_REF after trim at 27 C (trim) | 1.188 to 1.212 V | 1.1991 V (code 8) | 1.2028 V | 1.1984 V |
| drift after trim, box -40..85 C (trim) | at most 120 ppm/C | 48.4 | 52.9 | 47.6 |
| V_REF after trim, mismatch (trim) | 1.188 to 1.212 V | 1.1955 to 1.2046 | 1.1965 to 1.2028 | 1.1982 to 1.2043 |
| drift after trim, mismatch (trim) | at most 120 ppm/C | at most 63.4 | at most 73.4 | at most 62.5 |
| V_REF sigma before trim, stretch (trim) | at most 10 mV | 8.73 mV | 8.74 mV | 8.72 mV |
| wake to 1% after EN (wake) | at most 10 us | 5.15 us | 5.96 us | 4.63 us |
| settling after VDDA crosses 1.7 V, 1 us / 1 ms ramp (ramp) | at most 10 us | 4.71 / 0 us | 5.38 / 0 us | 4.14 / 0 us |
| PSRR at 100 Hz (psrr) | at most -50 dB | -57.8 dB | -54.6 dB | -59.3 dB |
| enabled VDDA current (supply) | at most 50 uA at tt | 21.95 uA | | 29.5 uA, not judged |
| power-down VDDA current, worse of FSTART 0 and 1 (supply) | at most 200 nA at ff_hot, 85 C | | | 1.66 nA |
| buffer phase margin into 5 pF (buf_pm) | at least 50 deg | 68.4 deg | 70.9 deg | 64.9 deg |
| V_d at VTEST into 10 Mohm, stretch (tmux) | at most 1 mV | 0.018 mV | 0.196 mV | 0.011 mV |
| whole macro, register acting (top) | 1.125 to 1.275 V | 1.1991 V | 1.1881 V | 1.2025 V |
| model, register bench and flow rows | | not built | | |

The power-down figure is VDDA alone: the register's VDDD leakage is not simulated yet (see
signoff/pending). The ramp's 1 ms case is already settled when VDDA crosses 1.7 V.

## Set-up

    make sim     # the whole macro at tt: the trim search, V_REF, the register's paths, the test pin
    make test    # what CI runs: build, unit tests, signoff run on each configuration, the pending list

The project needs `signoff`, the sign-off command installed on this machine (`signoff help` is its
manual), with ngspice 45 (XSPICE, d_cosim) and Icarus Verilog. The last line of a `signoff run` is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending, which `make test` prints.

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

## Trim rule

The tester searches the code bit by bit from the top, keeping a bit while V_REF at 27 C is at or
below 1.200 V, then takes whichever of that code and the next one up is nearer to 1.200 V, a tie
going to the lower code (benches/measure.py, used by the trim bench).

## Files

cells/ holds one leaf block a file, with tavref_analog and tavref wiring them; rtl/ the register;
benches/ the decks, the trim command bench and the measurement code; tests/ the unit tests;
doc/ the failure notes, the design review table and the plots.
