Design review
=============

The plan was reviewed on paper twice before and during the first cut. Each finding below names
its failing case, its severity, the fix (or why there is none) and the run or test that covers
it, with its result so far. Figures are from the schematic at commit c00ea7a, by
``signoff sim signoff/tavref.toml BENCH --corner CORNER``, unless a scratch run is named.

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
       ends of range, reversed and garbled input. Passing. The model bench is not built.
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
     - Not built yet: the register has no gate netlist, and d_cosim carries no supply current.
       The rule stands: VDDA plus the register's VDDD must stay under 200 nA at ff, 85 C.
     - Listed in signoff/pending (register_leakage). Still open.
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
