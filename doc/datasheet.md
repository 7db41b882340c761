# tavref datasheet

tavref is a 1.20 V voltage reference hard macro in SKY130 1.8 V devices. It supplies the
reference of a duty-cycled radio's 1.8 V core supply, so it is switched off between packets and
is back within 1% of its value in under 10 us after enable. It is trimmed once at 27 C by a
production tester through a serial test-access register, and it drives 5 pF.

The reference is a weak-inversion PMOS beta multiplier with a 1:4 pair and a
source-degenerated NMOS wide-swing mirror. Its PTAT current is copied through cascoded
long-channel mirrors into a res_high_po string that ends in one
diode-connected pnp_05v5_W0p68L0p68, so V_REF = I_PTAT·L·R + V_d. A load of like resistors from
the top of the string to ground brings the zero-slope voltage to 1.20 V. The string has 16 taps
about 9.2 mV apart, and a tree of transmission gates selects one of them. A two-stage Miller OTA
follower buffers the tap onto VREF. A test mux can bring V_d, VPTAT or V_REF to the test pin
VTEST.

## Main figures

Typical figures are at tt (1.8 V, 27 C), from the whole CI run at commit 28ab5a1 on the drawn
blocks' capacitance extractions, with CHOP held low unless it is named. The limits are the
specification's, except the noise and low-noise mode limits, which are the project's own.

| parameter | condition | typical | limit | unit |
|---|---|---|---|---|
| supply VDDA, VDDD | | 1.8 | 1.7 to 1.9 | V |
| temperature | | | -40 to 85 | C |
| V_REF after trim | 27 C, every corner | 1.1987 | 1.188 to 1.212 | V |
| drift after trim | box method, -40 to 85 C | 49.6 | at most 120 | ppm/C |
| wake to 1% | from EN rising, worse of two wakes | 6.25 | at most 10 | us |
| PSRR | 100 Hz, worst of the 16 codes | -59.8 | at most -50 | dB |
| PSRR at the low supply | the same, VDDA 1.7 V; worst corner ff, 85 C: -51.9 | -56.0 | at most -50 | dB |
| line regulation | VDDA 1.7 to 1.9 V, settled | 0.89 | | mV/V |
| VDDA current, running | CHOP held / at 1 MHz, worst of 10 samples | 27.4 / 30.1 | at most 50 | uA |
| VDDA plus VDDD current, power-down | ff, 1.9 V, 85 C, CHOP at 1 MHz | 17.2 | at most 200 | nA |
| buffer phase margin | 5 pF on VREF | 66.2 | at least 50 | deg |
| load on VREF | | 5 | | pF |
| trim step | | 9.15 | | mV |
| output noise, 0.1 to 10 Hz | code 8, estimate from .noise | 27.5 | at most 35 | uV rms |
| the same, chopped | CHOP 100 kHz to 1 MHz, estimate | 27.2 | | uV rms |
| output noise, 10 Hz to 100 kHz | code 8, estimate from .noise | 152 | at most 160 | uV rms |
| ripple, low-noise mode | CHOP 100 kHz to 1 MHz, from 50 us after EN, worst of 10 samples | 0.82 | at most 1 | mV p-p |
| area | drawn core, bias, start-up, trim tree, test mux | 21689, 5480, 7637, 5204, 683 | | um2 |

The power-down figure is at ff_hot, the row's corner. The trim step is the trim bench's. Line
regulation is from transients, not from a dc sweep of VDDA: V_REF at code 8 averaged from 200 to
300 us after EN at VDDA 1.7, 1.8 and 1.9 V gives 0.89 / 0.83 / 1.31 mV/V at tt / ss_cold /
ff_hot (scratch runs of the wake bench's netlists at commit ac668f0, each corner at its own
temperature, before the buffer had its chopper and ripple loop; the model's line sensitivity
at tt went from 0.071 to 0.075 %/V with them, and is 0.079 %/V at 28ab5a1, with Rx at six
units and the dip clamp at 5 um). A dc sweep of VDDA in ngspice carries the shunt that its failed
source stepping leaves, and once read 6.1 mV/V.

EN, CHOP, TRIM, TCK, TDI, TLD and TRST_N are CMOS inputs on VDDD.

## Operation

### Power-down
With EN low the core, the bias, the string, the buffer and the mux are off, VREF is held at VSS
and the mux disconnects VTEST. At ff, 1.9 V and 85 C, with CHOP toggling at 1 MHz, the VDDA
current is then 5.2 nA and the register's VDDD leakage 12.1 nA, with TRST_N, TCK, TDI and TLD low
and a code on TRIM: 17.3 nA in all. The register is simulated there as the flow's gate netlist
on the kit's transistor netlists of the cells. The kit's Liberty gives the same netlist 642 nA at ff, 100 C and 1.95 V
(the sum of its cells' leakage, 1.25 uW; OpenROAD's power report for that corner gave 1.17 uW
in a run of the flow while it was built). For one dfrtp_1 at ff and 1.95 V, a scratch ngspice
run gives 0.62 nA at 100 C against the Liberty's 18.1 nA. The power-down row uses the ngspice
figure. A power budget taken from the Liberty view would exceed the 200 nA limit on the
register alone.

### Running
When EN rises, the start-up senses the level of the pair's gate line and kicks it until the
core carries about half of its PTAT current. The buffer holds its output low until a sense copy
reports the core running, so V_REF rises once, with no measurable overshoot, and is within 1% of
its final value 5.3 to 6.4 us after EN (the worse of a wake from power-down and one after EN
was low for 1 us, at the three corners). The pair's and the copies' drains float in power-down,
so the wake depends on how long EN was low. A supply dip with EN high is handled the same way. The
trim code comes from the TRIM pins unless the register overrides it.

### Low-noise mode
A clock on CHOP (VDDD CMOS, 100 kHz to 1 MHz, 50% duty) chops the output buffer. Its input
pair, their top sources and the NMOS load mirror change sides every half period, so their offset
and flicker noise move to f_CHOP. The buffer's loop crosses over at 1.6 to 3.1 MHz into 5 pF,
above any CHOP rate, so on its own VREF would follow the swapped offset as a square wave of twice
the offset. A ripple reduction loop removes it: a sense pair reads V_SEL - V_REF, a chopper
demodulates it about 150 ns after each edge (the loop's own delay, 120 to 200 ns over corners), an integrator holds it, and a
correction pair cancels the offset between the choppers, where it is DC. Held at either level,
CHOP leaves the buffer unchopped, and the same loop then servoes V_REF to its sense pair, whose
offset replaces the main pair's. The phases come from CHOP and EN inside the buffer, so nothing
toggles in power-down, and the power-down current with CHOP running at 1 MHz is the figure in the
table above.

The mode buys little noise, and we state that plainly: at tt the 0.1 to 10 Hz noise estimate
falls from 27.51 to 27.24 uV rms (1%), because the core and the bias block make 96.5% of the
output noise power from 0.1 Hz to 100 kHz and the buffer 3.4%; the 10 Hz to 100 kHz noise is
unchanged. What it buys is the buffer's offset. With CHOP held,
V_REF - V_SEL spreads from -1.21 to +0.62 mV over the mismatch samples (the sense pair's offset);
chopped, |mean V_REF - V_SEL| stays under 0.05 mV. It costs 1.7 uA at 1 MHz (0.5 uA at 300 kHz,
0.1 uA at 100 kHz) and leaves a ripple of at most 0.99 mV peak to peak into 5 pF, mostly
glitches a few ns wide at the chopper's edges. With CHOP running before EN, V_REF is within 1%
at most 7.79 us after EN (ss_cold, worst of 10 samples at the three rates). The ripple loop is released
about 4 us after the core runs; while CHOP toggles it first settles fast, with four more sense
tail and integrator load units for about 20 us that then fade out over a few us, and the ripple
and mean below hold from 50 us after EN. Started while the macro runs, CHOP does the same from
its first edge, which moves V_REF by about 1 mV for a few hundred ns. Use the mode where the LDO
needs the buffer's offset out of its reference and can take a ripple of under 1 mV at f_CHOP.

| parameter | condition | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| ripple, peak to peak | worst of 10 samples, 100 kHz / 300 kHz / 1 MHz, from 50 us after EN | 0.82 / 0.76 / 0.73 mV | 0.94 / 0.91 / 0.68 mV | 0.87 / 0.84 / 0.84 mV | at most 1 mV |
| the same from 50 us after CHOP starts while running | | 0.82 / 0.76 / 0.73 mV | 0.99 / 0.90 / 0.77 mV | 0.88 / 0.83 / 0.81 mV | at most 1 mV |
| \|mean V_REF - V_SEL\| | worst of 10 samples, each rate, either start | 0.047 mV | 0.041 mV | 0.041 mV | at most 0.3 mV |
| ripple loop still settling: INT - VI's change over the window, referred to V_REF | worst of 10 samples, each rate, either start | 0.005 mV | 0.011 mV | 0.005 mV | at most 0.05 mV |
| V_REF - V_SEL, CHOP held | 10 samples | -1.07 to 0.56 mV | -1.21 to 0.62 mV | -0.98 to 0.51 mV | |
| wake to 1%, CHOP running before EN | worst of 10 samples, each rate | 6.74 us | 7.79 us | 5.74 us | at most 10 us |
| VDDA current | CHOP held / at 1 MHz, worst of 10 samples | 28.4 / 30.1 uA | | | at most 50 uA at 1 MHz |
| buffer phase margin, CHOP high | 5 pF / tester's load | 66.2 / 63.6 deg | 68.5 / 60.1 deg | 62.2 / 67.7 deg | at least 50 deg |
| noise 0.1 to 10 Hz, estimate | held / chopped | 27.51 / 27.24 uV | 24.68 / 24.41 uV | 29.66 / 29.40 uV | stretch 35 uV at tt |

The chopped noise is an estimate: ngspice has no periodic noise analysis and its devices are
silent in transient, so the noise_chop bench runs .noise in each static phase and moves each
chopped device's flicker (main pair, top sources, loads, the ripple loop's sense pair and mirror)
to f_CHOP, where only its density there times the band's width is left. The figures are from the
CI run named under Results by corner, except the CHOP-held current, read from the chop bench's
records of the whole CI run at 91980fb (same circuit, every row's worst figure equal); the
noise at ss_cold and ff_hot is from `signoff sim signoff/tavref.toml noise_chop --corner ss_cold`
and `--corner ff_hot` at commit 91980fb (the row runs at tt only). A 45% duty at 100 kHz added
about 0.1 mV of ripple (scratch runs at tt, two mismatch samples, at an earlier commit).

Each chopped run of the chop bench ends one window after the first rising edge of CHOP 50 us
after EN (or after CHOP's start): 4 us at 1 MHz, two periods at 100 and 300 kHz. The ripple
loop meets that because it settles fast at first: when it is released with CHOP toggling, or
when CHOP starts while it runs, four more sense tail and integrator load units come in for about
20 us and fade out over a few us. The settled figure above is the integrator's move over the
window, referred to V_REF by the loop's own gain fitted while the static loop settles; `make
chop-long` reads the same rows at ss_cold from 200 us as well (doc/chop_long.md).

### Test
Outside test the SoC holds TRST_N low, which clears the register, so the TRIM pins set the code,
the mux is off and the start-up runs on its own. With TRST_N high the tester writes words that
select a test channel, force the start-up kick (FSTART) or override the trim code. The channel
selects and FSTART act only while EN is high.

## Test-access register

The register is an 8-bit shift register followed by an 8-bit holding register, both clocked on
the rising edge of TCK. While TLD is low each rising TCK shifts TDI into bit 0 and moves the
word up by one bit, so the tester sends bit 7 first. A rising TCK with TLD high copies the shift
register into the holding register, which drives the outputs, so nothing moves while a word is
shifted in. TDO is bit 7 of the shift register, and reads 0 while TRST_N is low. TRST_N low
clears both registers at once. The register is timed for a TCK period of 20 ns with the tester
launching TDI and TLD on the falling edge and sampling TDO on the next rising edge; after the
stock OpenROAD flow it has 6.40 ns of setup and 0.836 ns of hold slack at the slow corner and
7.23 / 0.197 ns at the fast one, with a 5% derate. The top bench writes it with a 40 ns period.

| bits | field | values |
|---|---|---|
| [1:0] | test channel | 0 off, 1 V_d, 2 VPTAT, 3 V_REF |
| [2] | FSTART | 1 holds the start-up kick on while EN is high, and V_REF is not valid meanwhile |
| [3] | trim override | 1 takes the code from bits [7:4], 0 from the TRIM pins |
| [7:4] | trim code | used when the override is set |

Words used in the trim procedure:

| word | action |
|---|---|
| 0x0B + 16·code | V_REF at VTEST, trial code from the register |
| 0x09 + 16·code | V_d at VTEST, trial code from the register |
| 0x0A + 16·code | VPTAT at VTEST, trial code from the register |
| 0x03 | V_REF at VTEST, code from the TRIM pins |
| 0x00 | channel off, no override |

To write a word, hold TLD low and clock in its eight bits, bit 7 first, on eight rising TCK
edges. Then raise TLD, give one more rising TCK edge and lower TLD again.

## Trim procedure

The tester reads V_REF where it can, at VTEST with the V_REF channel selected, through the
pin's mux into its own 10 Mohm and 100 pF. Through about 4 kohm of poly and a transmission gate
that reading lies 0.46 to 0.60 mV below V_REF itself at the chosen code (trim bench,
vtest_diff_mv), and the trim rule is applied to the reading, as the trim bench does.

1. Bring the die to 27 C with VDDA and VDDD in range and 5 pF or its equivalent on VREF.
2. Raise EN with TRST_N low and wait at least 10 us for the wake.
3. Raise TRST_N and hold it high for the whole procedure.
4. Write 0x8B (code 8, V_REF channel) and wait 20 us, because the empty pin must first charge
   to V_REF. Read VTEST.
5. Search from the top bit down. Start from code 0, and for each bit from 3 to 0 try the code
   with that bit set. Write the trial word, wait 10 us and read VTEST. Keep the bit if the
   reading is at or below 1.200 V. Step 4 is the trial of bit 3.
6. The kept code is the highest one reading at or below 1.200 V. Unless it is 15, also read the
   code above it. Of the two, take the one whose reading is nearer to 1.200 V. A tie goes to
   the lower code. If code 0 already reads above 1.200 V, take code 0.
7. Program the chosen code into the fuses or NVM that drive TRIM[3:0].
8. To check the fuses, write 0x03, wait 20 us and read VTEST. This reads the code from the TRIM
   pins, not from the register.
9. Write 0x00 and lower TRST_N. The register is cleared and VTEST is off.

The search makes four or five reads, and the trim bench applies the same rule to its own code
table. In the CI run at commit 28ab5a1 it chose code 8 at tt, 9 at ss_cold and 7 at ff_hot, and
the model bench's tester, trimming the real-number model through the register's RTL, landed on
the same codes. In the tester's table (VTEST on the VREF channel) 1.200 V lies 2.78 / 2.55 /
2.11 mV from the midpoint of the two codes that bracket it at tt / ss_cold / ff_hot (the model
bench's margin_mv), ff_hot's the closest decision of the three.

V_d and VPTAT can be read in the same session, before step 9, for characterisation. Write
0x09 + 16·code for V_d and wait 100 us, or 0x0A + 16·code for VPTAT and wait 500 us. V_REF
itself is disturbed while V_d is selected onto an empty pin, so any V_REF read comes first or
after reselecting the V_REF channel.

### Settling before each read

The tester's 100 pF must be charged through the selected channel before a read. The table gives
the time for VTEST to come within 0.1 mV of its final value at 27 C, and the wait used above. A
tenth of a millivolt is under a twentieth of the smallest decision margin of the search (2.11 mV,
at ff_hot, above).

| read | pin before | within 0.1 mV after, tt / ss / ff | wait |
|---|---|---|---|
| V_REF, first select | 0 V | not measured on the present buffer | 20 us |
| V_REF, code changed by 4 (8 to 12) | previous code | not measured on the present buffer | 10 us |
| VPTAT | V_REF, 1.2 V | 210 / 236 / 183 us | 500 us |
| V_d | 0 V | 49 / 56 / 42 us | 100 us |

- V_REF is driven by the buffer through at most 5.8 kohm of poly and gate into 100 pF, a time
  constant of 0.58 us; the buffer's own recovery from the pin's load step adds to it. The times
  once given for the two V_REF rows were measured on the buffer before it had its chopper and
  ripple reduction loop, and have not been measured on the present one, so for V_REF only the
  waits are given.
- VPTAT is a half copy of I_PTAT into about 230 kohm of poly, so the pin's 100 pF gives a time
  constant near 23 us.
- V_d is the slowest from an empty pin. The pin pulls VD low, the diode turns off and only
  I_PTAT recharges the pin. V_REF falls with VD meanwhile, to 0.05 to 0.2 V, so V_REF must not
  be read during this wait. Within 40 uV takes 59 / 70 / 63 us.
- With V_d selected, the tester's load also lowers V_REF by about 1 mV, so V_REF is read with
  the V_REF channel selected and not while V_d is.
- V_d at the pin reads within 0.2 mV of the node itself into 10 Mohm (row vd_test), but that
  load moves V_d by 0.9 to 1.5 mV, because V_d has a source resistance of 14 to 18 kohm.

The VPTAT and V_d times are from transients of the analog blocks with the extracted core, the
selects and the code driven at their pins through 1 kohm with 200 ps edges, and VTEST into
10 Mohm and 100 pF. They were scratch decks on the tree of commit 5488564, at tt and at ss and
ff with their corner supplies, R and C at 27 C. The tmux bench's own transient at ss_cold
(-40 C) gave 75 us for V_d within 40 uV, which the 100 us wait also covers.

## Real-number model

model/tavref_model.sv models the macro for SoC simulation in SystemVerilog reals. Its inputs are
EN, CHOP, C[3:0], the three channel selects, FSTART, the die temperature and VDDA, and its outputs
VREF and VTEST. While EN is high and FSTART low, V_REF stays at 0 for the wake delay and then
settles with one time constant towards

    V_REF = [V_d(T) + (40 + code)·V_u(T) + V_os(T)]·(1 + S·(VDDA - 1.8 V))

where V_d is the junction on a PTAT current, V_u the tap step and V_os the buffer's offset. VTEST
follows the selected source through its channel resistance into the tester's 10 Mohm and
100 pF. While CHOP toggles, V_os gives way to the chopped mode's mean and V_REF carries its ripple
as a square wave at CHOP's rate, both fitted to a 62 us chopped wake at 1 MHz; the ripple loop's
settling is not modelled. The defaults are the tt fit below. The model bench fits every corner from ngspice runs of
that corner's netlists at 27 C, with V_d and V_u also at -40 and 85 C (CI run at commit 28ab5a1;
the channel row read from the model bench's records of the whole CI run at 91980fb):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| V_d at 27 C | 0.7596 V | 0.7603 V | 0.7593 V |
| tap step V_u at 27 C | 9.150 mV | 9.030 mV | 9.331 mV |
| V_u first-order coefficient | 3529 ppm/C | 3529 ppm/C | 3525 ppm/C |
| buffer offset V_os at 27 C, CHOP held | -0.089 mV | -0.114 mV | -0.059 mV |
| chopped mean, ripple peak to peak | -1.3 uV, 0.351 mV | -10.1 uV, 0.377 mV | 5.3 uV, 0.370 mV |
| line sensitivity S | 0.079 %/V | 0.079 %/V | 0.083 %/V |
| wake delay, time constant | 3.49, 0.60 us | 4.20, 0.64 us | 2.82, 0.54 us |
| V_REF, V_d, VPTAT channel | 4.45, 16.2, 232 kohm | 5.04, 18.5, 261 kohm | 3.83, 13.8, 201 kohm |

The model's wake is fitted to the first wake from power-down; it drops V_REF to 0 as EN falls,
so its wake does not depend on how long EN was low. doc/sweep.md records the model over every
code, corner, temperature from -40 to 85 C and VDDA from 1.7 to 1.9 V.

## Results by corner

Every figure in this table is from one whole CI run, `bash .ci/run` on a clean clone at commit
28ab5a1 (`signoff run` on each configuration). The ss_cold corner is ss at 1.7 V and -40 C with
high R and C, and ff_hot is ff at 1.9 V and 85 C with low R and C; the trim, the model and the
core's I·R run at each corner's process, supply, R and C at 27 C. "Extracted" means the drawn
core, bias block, start-up, trim tree and test mux as their capacitance extractions, with the
buffer and the wires between blocks as schematics; "extracted, alone" is a drawn block's
extraction in its own configuration's bench. "Model" figures come
from the model bench, which fits the real-number model to ngspice runs of the same netlists and
runs it in Icarus with the register's RTL; "RTL" is the register alone in Icarus, and "flow" its
gate netlist after the stock OpenROAD flow. Mismatch rows give the range or the worst of 10
fixed-seed samples at each corner, and where a row has several points the worst is given; the
chopped rows give the worst at 100 kHz / 300 kHz / 1 MHz. Every row runs with CHOP held low
unless it names CHOP.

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

The 1 ms ramp is already settled when VDDA crosses 1.7 V. The dips go to 0.6, 1.0 and 1.5 V
for 1 and 20 us, with EN high. The flow's slow corner is ss_n40C_1v60 and its fast corner
ff_100C_1v95; the register takes 88 cells, 16 of them the flow's port buffers.

## Curves

The curves were drawn by `make plots` from the records of the CI run above (commit 28ab5a1),
noise and the chopped mode included, since their benches run in the sign-off.

![V_REF against temperature](vref_temperature.png)

V_REF against temperature at the code chosen at 27 C, with the test channel off. What is left
after trim is curvature, and it is nearly the same at the three corners.

![V_REF against trim code](vref_code.png)

V_REF against code at 27 C, with the channel off and as read at VTEST into the tester's load.
The lower panel is the pin's reading less V_REF itself.

![Wake](wake.png)

V_REF after EN rises, at code 8 with 5 pF: from power-down (solid) and again after EN was low
for 1 us (dashed), each from its own EN edge.

![Supply dips](brownout.png)

V_REF through supply dips to 0.6, 1.0 and 1.5 V for 1 and 20 us, with EN high. After a deep dip
the buffer holds its output until the core runs again, so V_REF falls and rises once.

![PSRR](psrr.png)

V_REF over VDDA, code 8, 5 pF.

![Buffer loop gain](buffer_loop.png)

The buffer's follower loop gain at codes 0 and 15, into 5 pF and with V_REF on the test pin's
10 Mohm and 100 pF. The loop is broken at the buffer's output pin by double injection.

![Output noise](noise.png)

Output noise density at VREF, code 8, 5 pF, CHOP held. This is an estimate from ngspice's
small-signal .noise analysis at the operating point, not a transient measurement. The noise bench
integrates it to 27.5 / 24.7 / 29.7 uV rms from 0.1 to 10 Hz and 152 / 136 / 162 uV rms from
10 Hz to 100 kHz at tt / ss_cold / ff_hot (CI run at commit 28ab5a1). The kit's res_high_po does
make thermal noise in .noise: the bench checks one string unit alone against sqrt(4kTR) and
finds a ratio of 1.000 at every corner (row poly_noise). The NMOS mirror's lower devices carry
source degeneration of 84 kohm each (gm·R_S 3.0), which divides their channel and flicker noise
by 16; undegenerated they gave 82% of the noise power and V_REF 72.9 and 296 uV rms at tt. The
noise bench sums ngspice's noise summary from 0.1 Hz to 100 kHz by block: at tt the core (the
pair and R) gives 52.5% of the noise power, the bias block 44.0%, the buffer 3.4% (ss_cold
51.9 / 44.1 / 3.9%, ff_hot 53.0 / 43.8 / 3.2%); the largest single device is one of the core's
extracted devices, 8.6% at tt. With
CHOP held the ripple loop servoes V_REF to its sense pair below about 10 kHz, so in that range
the buffer's share is the sense pair's. The density is 1.54 uV/rtHz at 100 Hz and 0.418 uV/rtHz
at 100 kHz at tt (1.40 and 0.366 at ss_cold, 1.66 and 0.455 at ff_hot).

![Low-noise mode](chop.png)

V_REF less the mean of V_SEL in the low-noise mode at tt, code 8, 5 pF, mismatch sample 1, over
the whole CHOP periods that the chop bench judges (4 at 1 MHz, 2 at 100 kHz) and one before them,
from 50 us after EN. The shaded half periods have CHOP high. The glitches at the chopper's
edges set most of the peak-to-peak figure; the demodulator's edges follow about 150 ns later.

## Layout

![Drawn blocks](tavref_layout.png)

From left to right: the core, the bias block, the start-up, the trim tree and the test mux, each
drawn by its own Magic script from the kit's generators (layout/), DRC clean in the kit's
KLayout deck and Magic's full rules, matched to its schematic by Netgen, and simulated in every
whole-circuit row from its capacitance extraction.

| block | area | budget | matching drawn |
|---|---|---|---|
| tavref_core | 21689 um2 | | 1:4 pair in common centroid with dummies, R's units in common centroid within the string's array |
| tavref_bias | 5480 um2 | 8000 um2 | MN1 and MN2 ABBA with dummies, their R_S units in one row with dummies, MN1c and MN2c beside them, the PMOS copies and cascodes in one row, MCS drawn as M1 |
| tavref_start | 7637 um2 | 9000 um2 | none; RG's string 17.8 um from the nearest switching wire |
| tavref_trim | 5204 um2 | 6000 um2 | none; one row of 30 gate slots with the taps in the string's order |
| tavref_tmux | 683 um2 | 2000 um2 | none; the V_d switch beside VTEST |

The buffer is still a schematic with estimated wire loads, and so are the wires between the
blocks (in tavref_analog).
