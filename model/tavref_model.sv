// Real-number model of the tavref reference: V_REF and the test pin against temperature, supply, trim code, CHOP and time.
`timescale 1ns / 1ps

// Defaults are the model bench's fit at tt (CI run at commit 28ab5a1); each corner's fit replaces them.
module tavref_model #(
    // JUNCTION
    parameter real VD0_V             = 0.75961,    // V_d at 27 C
    parameter real VGAP_V            = 1.0827,     // V_d extrapolated to 0 K
    parameter real ETA               = 5.7852,     // V_d curvature, in U_T ln(T/T0)

    // STRING
    parameter int  BASE_UNITS        = 40,         // units from the junction to T0
    parameter real STEP0_V           = 9.1505e-3,  // tap step at 27 C
    parameter real STEP_TC1          = 3.5288e-3,  // 1/K
    parameter real STEP_TC2          = -2.2552e-6, // 1/K^2

    // BUFFER
    parameter real OFFSET0_V         = -8.892e-5,
    parameter real OFFSET_TC1        = -6.781e-8,  // V/K
    parameter real OFFSET_TC2        = 8.15e-11,   // V/K^2

    // CHOPPED BUFFER
    parameter real CHOP_OFFSET_V     = -1.302e-6,   // V_REF - V_SEL left with CHOP toggling
    parameter real CHOP_RIPPLE_V     = 3.507e-4,   // peak to peak, a square wave at CHOP's rate
    parameter real CHOP_GAP_NS       = 10000.0,    // twice the half period at 100 kHz

    // SUPPLY
    parameter real LINE_PER_V        = 7.925e-4,   // relative change of V_REF per volt of VDDA
    parameter real START_V           = 1.2,        // lowest VDDA at which the start-up kicks

    // WAKE
    parameter real WAKE_DELAY_NS     = 3489.5,
    parameter real WAKE_TAU_NS       = 601.0,

    // TEST PIN
    parameter real VPTAT0_V          = 0.24388,
    parameter real VPTAT_TC1         = 3.1111e-3,  // 1/K
    parameter real VPTAT_TC2         = -2.0120e-6, // 1/K^2
    parameter real VD_CHANNEL_OHM    = 16192.5,    // V_d's own source resistance and its gate
    parameter real VPTAT_CHANNEL_OHM = 232484.0,
    parameter real VREF_CHANNEL_OHM  = 4453.0,     // isolation poly and its gate
    parameter real TESTER_OHM        = 10.0e6,
    parameter real TESTER_F          = 100.0e-12,

    parameter real TICK_NS           = 10.0
) (
    input  logic       EN,
    input  logic       CHOP,
    input  logic [3:0] C,
    input  logic       SVD,
    input  logic       SPTAT,
    input  logic       SVREF,
    input  logic       FSTART,
    input  real        TEMP_C,
    input  real        VDDA,
    output real        VREF,
    output real        VTEST
);

  localparam real T0_C         = 27.0;
  localparam real KELVIN       = 273.15;
  localparam real THERMAL_V_K  = 8.617333262e-5;  // k/q
  localparam real NOMINAL_VDDA = 1.8;

  real not_valid;
  real level;      // buffer output, its mean when chopped
  real ripple;     // chopped buffer's ripple about it
  real buffer;     // buffer output with its ripple
  real pin;        // test pin into the tester's load
  realtime since;  // last start of a wake
  realtime last;   // last update
  logic ready;
  logic running;   // buffer past its wake delay
  logic chopped;   // CHOP toggling
  logic chop_was;  // CHOP's last known level
  realtime chop_edge;         // CHOP's last edge
  realtime chop_edge_before;  // and the one before it

  // TERMS
  function automatic real junction(input real temp_c);
    real ratio;
    ratio = (temp_c + KELVIN) / (T0_C + KELVIN);
    return VGAP_V * (1.0 - ratio) + VD0_V * ratio
           - ETA * THERMAL_V_K * (temp_c + KELVIN) * $ln(ratio);
  endfunction

  function automatic real tap_step(input real temp_c);
    real delta;
    delta = temp_c - T0_C;
    return STEP0_V * (1.0 + STEP_TC1 * delta + STEP_TC2 * delta * delta);
  endfunction

  function automatic real offset(input real temp_c);
    real delta;
    delta = temp_c - T0_C;
    return OFFSET0_V + OFFSET_TC1 * delta + OFFSET_TC2 * delta * delta;
  endfunction

  function automatic real ptat(input real temp_c);
    real delta;
    delta = temp_c - T0_C;
    return VPTAT0_V * (1.0 + VPTAT_TC1 * delta + VPTAT_TC2 * delta * delta);
  endfunction

  function automatic real line(input real vdda);
    return 1.0 + LINE_PER_V * (vdda - NOMINAL_VDDA);
  endfunction

  // Chopped, the buffer's own offset is gone and the fitted residual at 27 C stands for it at
  // every temperature.
  function automatic real settled(input real temp_c, input real vdda, input logic [3:0] code,
                                  input logic chop);
    if ((^code) === 1'bx) return not_valid;
    return (junction(temp_c) + (BASE_UNITS + code) * tap_step(temp_c)
            + (chop ? CHOP_OFFSET_V : offset(temp_c))) * line(vdda);
  endfunction

  // First-order step of value towards target over dt.
  function automatic real follow(input real value, input real target, input real dt, input real tau);
    if (target != target || value != value) return target;
    return target + (value - target) * $exp(-dt / tau);
  endfunction

  // READY
  // The core runs with EN high, FSTART low and VDDA above the start-up's reach. FSTART holds
  // the kick on, so V_REF is not valid while it is high; once it falls the wake starts again.
  always @* ready = (EN === 1'b1) && (FSTART === 1'b0) && (VDDA >= START_V);

  always @(ready) begin
    if (ready) since = $realtime;
    level = 0.0;
  end

  // CHOP
  // CHOP toggles while its last two edges lie within CHOP_GAP_NS of each other and of now, so a
  // held level or a single step leaves the buffer unchopped. The clock counts from its second
  // edge and stops counting CHOP_GAP_NS after its last. The ripple loop's settling after EN
  // (about 100 us) is not modelled. An unknown CHOP with EN high makes V_REF not valid.
  // The ripple's high half falls in CHOP's low phase, as in the chopped run at tt; with mismatch
  // its sign may differ.
  always @(CHOP) begin
    if ((CHOP === 1'b0 || CHOP === 1'b1) && chop_was === !CHOP) begin
      chop_edge_before = chop_edge;
      chop_edge = $realtime;
    end
    chop_was = CHOP;
  end

  always @* ripple = (ready && running && chopped) ? ((CHOP === 1'b1) ? -0.5 : 0.5) * CHOP_RIPPLE_V
                                                   : 0.0;

  // UPDATE
  task automatic advance;
    realtime now;
    realtime start;
    real source;
    real ohm;
    real target;
    real tau;
    now = $realtime;
    chopped = (now - chop_edge <= CHOP_GAP_NS) && (chop_edge - chop_edge_before <= CHOP_GAP_NS);

    // buffer output: held low until the wake delay, then settling
    start = since + WAKE_DELAY_NS;
    running = ready && now > start;
    if (!ready) level = 0.0;
    else if (running)
      level = follow(level, settled(TEMP_C, VDDA, C, chopped),
                     now - ((last > start) ? last : start), WAKE_TAU_NS);

    // test pin: the selected node through its channel into the tester's 10 Mohm and 100 pF
    source = 0.0;
    ohm = 0.0;
    if (EN === 1'b1 && {SVD, SPTAT, SVREF} === 3'b100) begin
      source = junction(TEMP_C) * line(VDDA);
      ohm = VD_CHANNEL_OHM;
    end else if (EN === 1'b1 && {SVD, SPTAT, SVREF} === 3'b010) begin
      source = ptat(TEMP_C) * line(VDDA);
      ohm = VPTAT_CHANNEL_OHM;
    end else if (EN === 1'b1 && {SVD, SPTAT, SVREF} === 3'b001) begin
      source = buffer;
      ohm = VREF_CHANNEL_OHM;
    end else if (EN === 1'b1 && {SVD, SPTAT, SVREF} !== 3'b000) begin
      source = not_valid;  // two channels shorted, or a select unknown
    end
    if (ohm > 0.0) begin
      target = source * TESTER_OHM / (TESTER_OHM + ohm);
      tau = ohm * TESTER_OHM / (ohm + TESTER_OHM) * TESTER_F * 1.0e9;
    end else begin
      target = source;
      tau = TESTER_OHM * TESTER_F * 1.0e9;
    end
    pin = follow(pin, target, now - last, tau);
    last = now;
  endtask

  initial begin
    not_valid = $bitstoreal(64'h7ff8_0000_0000_0000);
    level = 0.0;
    pin = 0.0;
    since = 0.0;
    last = 0.0;
    running = 1'b0;
    chopped = 1'b0;
    chop_edge = -1.0e12;
    chop_edge_before = -2.0e12;
    forever begin
      #(TICK_NS);
      advance();
    end
  end

  // OUTPUTS
  always @* buffer = (EN === 1'b1 && (FSTART !== 1'b0 || (CHOP !== 1'b0 && CHOP !== 1'b1)))
                     ? not_valid : level + ripple;
  always @* VREF = buffer;
  always @* VTEST = pin;

endmodule
