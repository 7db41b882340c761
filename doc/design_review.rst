Design review
=============

The plan was reviewed on paper twice before and during the first cut, and the first cut was
then reviewed by running its netlists. Each finding below names its failing case, its severity,
the fix (or why there is none) and the run or test that covers it, with its result so far. In the
first two tables, figures are from the schematic at commit c00ea7a, by
``signoff sim signoff/tavref.toml BENCH --corner CORNER``, unless a scratch run is named. The
third table's figures are from the same command at commit d9b6ac3, with the core's capacitance
extraction in place of its schematic, unless it names another run. The fourth table's figures
are from the whole CI run at commit db571ae (``bash .ci/run``), unless it names another run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run or test, result so far
   * - R1
     - The start-up path from G to NG sees 1.9 V in power-down at ff_hot and draws microamps.
     - High
     - The kick is a switch MS from the cascode gates VC to VSS, open in power-down (its gate X
       is clamped low with EN low); FSTART acts only together with EN.
     - supply at ff_hot, FSTART 0 and 1: 1.66 and 1.65 nA (limit 200 nA). Met.
   * - R2
     - No diode stack both starts at ss_cold and stays off at ff_hot.
     - High
     - Current-sensed start-up as planned (X pulled up weakly, pulled down by a copy on NG, ten
       times stronger at every corner), but the kick pulls VC rather than passing a diode from
       G to NG, so it reaches below G's working point at ss_cold and the sense copy sees only
       the core's own current (failure notes).
     - wake 5.15 / 5.96 / 4.63 us at tt / ss_cold / ff_hot; ramp 1 us 4.71 / 5.38 / 4.14 us;
       MS's steady current 68 fA at tt (wake's ms_na). The sf and fs cold runs are not done.
   * - R3
     - Plain PMOS mirrors give -22 to -44 dB of PSRR.
     - High
     - Confirmed: -25.8 dB at tap T8 at tt with plain mirrors (scratch deck, cascodes shorted).
       Low-voltage PMOS cascodes on M1, every M2 unit and every copy, at V_SD = I*Rx (0.17 V).
     - psrr -57.8 / -54.6 / -59.3 dB at tt / ss_cold / ff_hot. Met.
   * - R4
     - The buffer's NMOS pair has no V_DS with a PMOS diode load.
     - High
     - Folded first stage with PMOS top sources and an NMOS cascode mirror load.
     - buf_pm and trim print the pair's V_DS - V_DSsat: 0.62 V at ss_cold, code 15, the lowest
       of 30 samples (trim). Met.
   * - R5
     - Zero-slope voltage, L and the drift budget.
     - High
     - W0p68L0p68 kept, but its zero-slope voltage with the kit's pair was 1.27 V; a top load
       of like resistors moves it to 1.20 V (failure notes). L = 48 units at code 8.
     - trim prints drift's linear and curvature parts: 1.7 and 49.2 ppm/C at tt; drift 48.4 /
       52.9 / 47.6 ppm/C. Curvature is the largest term. Met.
   * - R6
     - Register state outside test loads nodes or forces the start-up.
     - Medium
     - TRST_N held low outside test; selects and FSTART gated by EN in the VDDA domain.
     - top, TRST_N low with the code from TRIM: 1.1717 V at code 5, equal to the analog blocks
       driven directly within 3 mV. Met.
   * - R7
     - Two trim rules can't agree.
     - Medium
     - One rule, in benches/measure.py, used by the trim bench.
     - tests/test_measure.py: tables with known answers, both neighbours nearer in turn, ties,
       ends of range, reversed and garbled input. Passing. The model bench reads its own code
       table with the same rule: model_code 0 at every corner (fourth table, W1).
   * - R8
     - Smaller findings: 30 gates in the tree; V_d switch W/L; copies' area; second-stage gate
       in power-down; benches gated on the core running; mismatch only at tt.
     - Low
     - 30 gates; V_d NMOS 30/0.5 (2.3 kohm at ss_cold); the string copy is M1's size; the
       second-stage gate is pulled to VDDA and Cc cut in power-down; every op, ac and
       transient bench prints its figure only when the string copy carries 50 to 150% of its
       PTAT nominal.
     - tmux vd_err 0.196 mV at ss_cold. Met.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run or test, result so far
   * - C1
     - The register's flip-flops leak on VDDD in power-down, and the power-down row reads VDDA
       alone.
     - High
     - The supply bench simulates the flow's gate netlist of the register on the kit's cell
       netlists on VDDD, and the row is VDDA plus VDDD at ff, 85 C (fourth table, W5).
     - supply at commit db571ae: 14.7 nA (2.56 + 12.1) at ff_hot, 85 C (at most 200). Met.
   * - C2
     - Swapped trim bits or test selects pass every row, because the function rows accept the
       whole trim range.
     - High
     - top applies codes 1, 2, 4, 8 and 5 through the TRIM pins and codes 1, 2, 4, 8 through the
       register, and selects each test channel, against a second instance of the analog blocks
       driven directly; V_REF is printed only if every reading agrees within 3 mV.
     - top at tt / ss_cold / ff_hot: no mismatch; largest difference 10 / 41 / 11 uV at tt / ss_cold / ff_hot. Fixed.
   * - C3
     - The drift budget covers only one sigma of the mirrors' mismatch.
     - Medium
     - Sizes kept (M1, each M2 unit and the string copy 480 um2); the mismatch rows are run.
     - trim, 10 samples: drift at most 63.4 / 73.4 / 62.5 ppm/C at tt / ss_cold / ff_hot; 30
       samples at tt reach 75.9 ppm/C. Met with 44 ppm/C to spare: the kit's mismatch gives
       less slope after trim than the case's estimate.
   * - C4
     - The shift direction is not defined.
     - Medium
     - TDI enters bit 0, data moves towards bit 7, TDO is bit 7, bit 7 is sent first, in the
       RTL, the top bench's words and the README.
     - top checks TDO against the words it shifted: tdo_ok = 1 at every corner. Fixed.

Review of the first cut
-----------------------

V1 to V5 were found by running the netlists of commit ae26434 (schematic) with the command above
at the corner named; V6 to V8 by reading the plan for the drawn core against them; V9 came up
while V2 was mended.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run or test, result so far
   * - V1
     - V_REF leaves the output before the core runs and overshoots by 30 to 40% at wake: the
       Miller plate, held at VSS in power-down, pulls OUT1 down when EN rises, and the kick then
       drives the string copy to 2.5 times I_PTAT (V_REF peaks 1.58 / 1.50 / 1.67 V at tt /
       ss_cold / ff_hot).
     - High
     - The kick acts on G and ends on G's own level: an eighth copy of M1 into (VDDA - V_GS)/R
       senses it, and MS pulls G in proportion. The Miller plate is held at VDDA in power-down,
       and the buffer holds its output stage until a cascoded sense copy (CR) shows half of
       I_PTAT (READY). wake and ramp print the peak over the settled value.
     - wake_overshoot 0.00 / 0.19 / 0.00%; ramp_overshoot (1 us) 0.13 / 0.52 / 0.00%, (1 ms)
       0.005 / 0.006 / 0.004%; wake 5.34 / 6.20 / 4.09 us (at most 10). Met.
   * - V2
     - A brown-out to 1.0 V for 5 us recovers in 10.9 us at ss_cold: the core falls to 19 nA and
       creeps up without a kick.
     - High
     - The level sense on G re-arms the kick whenever G rises towards VDDA, in a dip as at
       wake. A brownout bench dips VDDA with EN high to 0.6, 1.0 and 1.5 V for 1 and 20 us.
     - brownout, worst of six dips: 3.81 / 4.43 / 3.97 us (row brownout, at most 10). Met.
   * - V3
     - The kick couples nodes below VSS: VD to -0.09 V (tt) and -0.25 V (ff_hot), VSEL and IB
       to -0.08 and -0.15 V.
     - High
     - No step into VC any more (the kick is on G); each mirror drain clamped by an NMOS from
       VDDA with its gate on VC, which conducts only while its cascode is off; G caught near
       NG - V_T in a dip (failure notes).
     - wake_vd_min -9.5 / -10.7 / -7.9 mV; wake_node_min, lowest of 47 nodes, -0.058 /
       -0.070 / -0.062 V; brownout_node_min -0.050 / -0.067 / -0.032 V (all at least -0.1 V).
       Met.
   * - V4
     - A tester's 10 Mohm and 100 pF on VTEST with the VREF channel leaves the buffer 34 to 44
       deg of margin.
     - High
     - The VREF channel is a transmission gate (PMOS 24/0.15, NMOS 2/0.5) behind a 4 kohm poly
       resistor, which isolates the pin's capacitance from the follower loop. The trim bench
       reads its code table at VTEST through that channel into 10 Mohm and 100 pF; its vref_v is
       VREF with the channel off.
     - buffer_pm_tester, worse of codes 0 and 15: 69.3 / 66.6 / 72.6 deg (at least 50);
       vtest_error 0.57 / 0.65 / 0.50 mV (at most 1); trim's vtest_diff -0.52 / -0.75 / -0.45
       mV. Met.
   * - V5
     - vd_test compares VTEST with VD while the 10 Mohm load draws 86 nA from VD's 12 kohm.
     - Low
     - tmux also prints VD with the channel on against VD with it off (vd_shift_mv) and VD's
       source resistance; the README says that the row reads VTEST against the loaded VD.
     - vd_err 0.018 / 0.196 / 0.011 mV; vd_shift 1.21 / 1.54 / 0.95 mV; rvd 15.9 / 17.9 /
       14.3 kohm. Met; a tester waits at least 100 us after selecting V_d.
   * - V6
     - With the core drawn, a fault patched on its schematic alone reaches no simulation.
     - Medium
     - The fault "M2 with three units" patches both the layout script and the schematic, and
       its entry builds with make layout; the core's own row I*R catches it.
     - ``signoff run signoff/tavref_core.toml`` in .ci/run at commit 2c0c83a: caught by
       core_ir, 65.6 to 67.4 mV at tt / ss_cold / ff_hot (71.7 to 93.2). Met.
   * - V7
     - The fault "MS's gate tied to EN" made the wake's post-script exit with an error, which
       is no catch; idd_off never sees it.
     - Medium
     - The fault is aimed at startup_ms, which wake prints from MS's current after wake.
     - ``signoff run signoff/tavref.toml`` in .ci/run at commit 2c0c83a: caught by
       startup_ms, 80 to 154 uA at tt / ss_cold / ff_hot (at most 20 nA). Met.
   * - V8
     - The extraction renumbers the core's devices, so no row may probe inside it.
     - Medium
     - The core's row reads node voltages only: I*R as V(VDDA) - V(S2), S2 labelled in the
       layout, against n = 2.0 to 2.6 times U_T ln 4 at 27 C.
     - core at tt (``signoff sim signoff/tavref_core.toml core --corner tt``): 84.38 mV at
       27 C (71.7 to 93.2); 66.15 and 98.84 mV at -40 and 85 C. Met.
   * - V9
     - A dip to 1.5 V, which leaves the core running, put V_REF 6.0 to 9.0% over its settled
       value, and 8.0% after 1 us at 1.0 V at ff_hot.
     - High
     - The trim tree's wells on a filtered rail, supply feedforward into the buffer's cascode,
       READY's reference filtered so that READY falls early in a dip (failure notes: the fourth
       set of changes after three recorded attempts).
     - brownout_overshoot, largest of six dips: 2.78 / 2.24 / 3.34% (at most 5). Met.

Review of the model, the register and the flow
----------------------------------------------

W1 to W7 came up while the model, the register's own bench and flow, and the datasheet were
built, and in reading their first runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run or test, result so far
   * - W1
     - The model's code can differ from ngspice's: at ss_cold 1.200 V sits 1.54 mV from the
       midpoint of codes 9 and 10, so a model 1.6 mV off passes the 3 mV agreement and trims
       to the other code.
     - High
     - The model's 27 C code table is fitted by least squares to ngspice's own VTEST table at
       the same corner, with the channel's drop; the bench prints the margin and the fit's
       residual beside code_diff.
     - model: code_diff 0 at every corner, margins 3.15 / 1.54 / 1.88 mV, fit residual at most
       0.005 mV; err_mv 0.45 / 0.50 / 0.41 mV (at most 3). Met.
   * - W2
     - A second wake after a short power-down: the NMOS mirror's lower drains X1 and X2 float
       in power-down and sat at -0.16 V after EN fell, -0.18 V at the wake 1 us later
       (wake_node_min at most -0.1 V).
     - Medium
     - NMOS switches of W 2 hold X1 and X2 at VSS while ENB is high; the wake bench wakes
       twice, the second time after 1 us off (failure notes).
     - wake: lowest node -0.071 / -0.070 / -0.069 V; worse wake 5.42 / 6.20 / 4.76 us. Met.
   * - W3
     - The other floating drains (the pair's, the copies') make the first wake depend on how
       long EN was low: 3.9 to 5.5 us at tt for 200 to 1 us off (scratch runs), and the pair's
       drains rise to about VDDA + 0.55 V as EN falls, on their junctions to the well.
     - Low
     - None: every case stays within the wake row, and the drain junctions carry only the
       charge G's edge couples. The model's wake is fitted to the first wake and is stated as
       independent of the off time.
     - wake, both wakes at every corner (W2). Stated in the datasheet.
   * - W4
     - TDO was unknown with TRST_N low from time 0: a reset that starts low gives no edge.
     - Medium
     - TDO is gated by TRST_N, as the fields are.
     - tar: unknown_outputs 0, failures 0 of 10118 checks. Met.
   * - W5
     - The kit's Liberty gives the register's netlist 642 nA of leakage at ff, 100 C, 1.95 V,
       more than the 200 nA power-down limit; its transistors give 12.1 nA at ff_hot.
     - Medium
     - The power-down row simulates the flow's gate netlist on the kit's cell netlists, as the
       specification asks; the datasheet gives both figures and says which the row uses.
     - supply: idd_off 14.7 nA (2.56 VDDA + 12.1 VDDD) at ff_hot, 85 C (at most 200). Met, on
       the ngspice figure.
   * - W6
     - The register takes 88 cells after the flow, against the plan's 40: 16 port buffers and
       3 clock buffers of the stock flow.
     - Low
     - None: the budget is the plan's, not the specification's, and the block is 60 by 60 um.
     - flow: slack 6.40 / 0.836 ns slow, 7.23 / 0.197 ns fast, no DRC or antenna violation.
   * - W7
     - Output noise is 72.9 uV rms from 0.1 to 10 Hz at tt, 85 to 90% of it from the NMOS
       mirror's flicker noise; a chopped buffer, the specification's later work, would remove
       little of it.
     - Low
     - None: the specification sets no noise limit. The estimate is from .noise and is said so.
       Later the project set its own rows at tt, noise_lf (at most 35 uV rms) and noise_band (at
       most 160 uV rms), which this circuit missed; the degenerated mirror meets them (L2).
     - noise deck (``make plots``), now the noise bench: 72.9 / 67.5 / 76.2 uV rms, 296 / 260 /
       317 uV rms from 10 Hz to 100 kHz; bias block 85% of the noise power at tt.

Review of the low-noise mode and the next drawn blocks
------------------------------------------------------

L1 to L5 came from reading the plan for the chopped buffer and for drawing the bias block and
the buffer, with scratch runs on a copy. The figures below are from the whole CI run at commit
bcd54d3 (``bash .ci/run`` on a clean clone) unless a run is named, L3 and L5 from the whole CI
run at commit 407c52d; the crossings are ``make crossings`` at commit 98d4407 for L1 and L2 and
at commit 4179412, with the chopped buffer, for L3; doc/crossings.md now holds a later run
(next section).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run or test, result so far
   * - L1
     - A higher NG puts MN1c in triode: its drain VC = G - I*Rx does not rise with NG, and
       PSRR fell to -48.9 dB at ss_cold with MN1 and MN2 at 4/20.
     - High
     - MN1 and MN2 keep W/L 16/8 and take source degeneration of 84 kohm (gm*R_S 3.0 at
       every corner), Rn 87 kohm. With the plan's 15/2 cascodes MN1c still kept only 20 mV
       at sf_cold and PSRR was -43 dB there, so the PMOS cascodes went to W/L 30 (30/1) and Rx
       to 8 units (six since P1), which lifts VC by I*R (failure notes).
     - psrr: -61.9 / -58.9 / -62.3 dB at tt / ss_cold / ff_hot; row mirror_margin (lowest
       V_DS - V_DSsat of MN1, MN2, MN1c, MN2c, at least 50 mV): 92.5 / 73.6 / 105.4 mV.
       Crossings: PSRR -54.7 to -60.4 dB, mirror margin 68.8 mV at sf_cold. Met.
   * - L2
     - Strong inversion can't meet the band budget: the mirror's channel noise follows gm/Id,
       not area (203 uV rms from 10 Hz to 100 kHz at 4/20).
     - Medium
     - Degeneration as in L1, in weak inversion.
     - noise: 29.1 / 26.5 / 31.1 uV rms from 0.1 to 10 Hz and 153 / 137 / 164 uV rms from
       10 Hz to 100 kHz (rows: 35 and 160 at tt and ss_cold, 40 and 185 at ff_hot); the core
       now gives 52% of the noise power, the bias block 43%. Met.
   * - L3
     - The chopper runs below the buffer's crossover, so VREF is a square wave of 2|V_os|.
     - High
     - A ripple reduction loop: a sense pair on VSEL - FB, a demodulator clocked about 150 ns
       after the choppers (the loop's own delay) by matched RC cells, a Miller integrator and a
       correction pair into the folding nodes; a series resistor, a notch in the main loop and
       a sample-and-hold were rejected with their figures (failure notes).
     - chop bench, 10 fixed-seed samples at each corner, CHOP at 100 kHz and 1 MHz: ripple at
       most 0.60 / 0.81 / 0.65 mV peak to peak (rows chop_ripple, at most 1 mV), mean error at
       most 0.07 / 0.10 / 0.04 mV (chop_mean, 0.3 mV), wake 6.04 / 6.75 / 5.19 us with CHOP
       running, 28.5 uA at 1 MHz at tt; margins in both static phases 60.2 deg or more.
       Crossings: chopped wake 7.42 us at most, margin 57.3 deg at ss_cold with low R and C. Met.
   * - L4
     - Drawing the bias block and the buffer renumbers the devices that every bench probed.
     - High
     - Every bench reads labelled nodes: the core's I*R as V(VDDA) - V(S2), MS's current
       across a 1 kohm unit in its source (KS), the buffer pair's margin as V(FOLD1) - V(TAIL)
       less a stated V_DSsat, the mirror's V_DS from X1, X2, S1, S2N, VC and NG.
     - No bench probes a device of tavref_bias, tavref_start or tavref_buf (``grep @m
       benches``); every bench ran on the current netlists in the CI run. Met; the run on
       drawn blocks waits for their layout.
   * - L5
     - A chopper slip that latches every bench with CHOP static is not what a chopped-mode
       row catches.
     - Low
     - Plant the phase generator not gated by EN (tests/faults/chop_phase_en.patch), caught by
       idd_off with CHOP toggling at 1 MHz in the supply bench.
     - Fault chop_phase_en: idd_off 1847 nA against 15.9 nA unfaulted at ff_hot, 85 C (limit
       200 nA). Caught.

Review of the drawn blocks and the chopped mode's settling
----------------------------------------------------------

D1 to D4 came from reading the plan's step 3 and the as-built netlists, benches, fault patches
and the core's layout script, with two scratch runs on a copy. The figures below are from the
whole CI run at commit a965113 (``bash .ci/run`` on a clean clone) unless a run is named;
the crossings are ``make crossings`` at commit a965113 (doc/crossings.md) and the late reading
``make chop-long`` at commit 426a415, whose chop deck splits CHOP's edges over two sources for
the longer runs (doc/chop_long.md). D2 and D3 belong to the buffer's drawing, which is not done:
both stand in signoff/pending under keys with no colon.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run or test, result so far
   * - D1
     - Once a block is drawn every row simulates its extraction, so a fault patch that edits
       only its schematic moves nothing (startup_ms read 0.003 nA under the MS-gate fault).
     - High
     - tests/faults/startup_gate_en.patch edits layout/tavref_start.tcl as well, where MS's
       gate is its own metal3 drop that the patch moves from the X track to the EN track; its
       [[fault]] entries rebuild the layout (build = "make layout"), in tavref.toml and in
       tavref_start.toml. chop_phase_en waits for the buffer's layout.
     - Fault startup_gate_en with the start-up extracted: startup_ms 200 to 297 uA over the three corners (limit
       20 nA), and start_ms in the start-up's own configuration. Caught.
   * - D2
     - The chopped-noise estimate finds the buffer's chopped devices by instance name, which an
       extraction renumbers and splits.
     - High
     - To be built with the buffer's layout: pick them from the extraction by their labelled
       terminal nets and sum their fingers, with a test that every group is found.
     - Open (signoff/pending buffer_layout_d2); the buffer is still a schematic, so noise_chop
       runs as before: 27.48 uV rms at tt.
   * - D3
     - 1 fF from CK onto Cc's bottom plate took the ripple at tt from 0.22 to 1.45 mV; Magic
       extracts no coupling from resistor bodies, so the demodulator's RC strings would couple
       unseen.
     - High
     - To be built with the buffer's layout: clock and phase nets and the RC strings kept
       from Cc, Cff, VREF, ZERO, OUT1, FF, G1, G2, INT and VI or under a VSS shield, MIM over
       quiet devices only, each clock net's extracted coupling printed and held to 0.1 fF.
     - Open (signoff/pending buffer_layout_d3). The drawn blocks kept their clocked nets away:
       the trim tree's select lines reach no tap or VSEL line but their own gates' (0.23 fF
       a tap, 0.08 fF onto VSEL from a neighbour's C0), the start-up's RG string is 17.8 um
       from the nearest switching wire.
   * - D4
     - A window 50 us after EN can't show the chopped rows hold: the single-speed loop still
       moved with a time constant of 25 to 28 us at ss_cold (a sample's ripple 1.36 mV at 50 us
       against 0.73 mV settled), and an early window can also read a passing minimum.
     - High
     - A fast first settle in tavref_buf: an activity detector on CK (ACT), and while ACT is
       high four more sense tail units and four more integrator load units, each an NB copy
       over a device on FG; FG is held 0.26 to 0.48 V over NB until the loop is released or
       CHOP starts, then ramps down, so the extra current lasts about 20 us and fades with an
       e-fold of 1.5 to 3 us. The extra units' NB (NBS) comes up through 1.8 Mohm so that
       CHOP's start puts no step on T3. The chop bench reads its window from 50 us after EN and
       from 50 us after CHOP starts on the settled static loop, at 100 kHz, 300 kHz and 1 MHz,
       and prints a settled figure: INT - VI's change over the window times the loop's gain
       fitted over the static settling. The bench runs at reltol 1e-4 with KLU, and writes CHOP
       as a PWL of its edges (failure notes).
     - chop bench, 10 fixed-seed samples a corner and rate: every chopped row met at every corner
       and rate, from 50 us after EN and after CHOP's start: ripple at most 0.81 mV (ff_hot,
       100 kHz), mean at most 0.062 mV, settled figure at most 0.007 mV, chop_wake at most
       7.62 us. make chop-long at ss_cold: the worst readings agree (ripple 0.762
       early, 0.753 late; in the start case 0.760 and 0.757), the settled figure is at most
       0.0065 mV early; four of the 60 ripple readings, all under 0.43 mV, read 0.02 to 0.07 mV
       below their late value. Met.

Review at the low supply
------------------------

P1 came from a run of fast devices with their own low R and C at 1.7 V and 85 C. Its figures are
from the whole CI run at commit 28ab5a1 (``bash .ci/run`` on a clean clone).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run or test, result so far
   * - P1
     - ff, 1.7 V, 85 C: PSRR -48.3 dB at code 15.
     - High
     - Rx six units (MN1c's headroom); dip clamp 5/0.5 (its leakage followed VDDA).
     - psrr_low_supply -51.9 dB (ff, code 15); mirror_margin_low_supply 68.3 mV. Met.
