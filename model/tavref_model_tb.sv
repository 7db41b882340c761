// Self-checking testbench: a tester trims the tavref model through its test-access register.
`timescale 1ns / 1ps

module tavref_model_tb;

  // Written by benches/model.py from the block runs of one corner.
  `include "tavref_model_parameters.svh"

  // TESTER
  localparam real        TCK_NS       = 100.0;     // 10 MHz
  localparam real        SETTLE_NS    = 20000.0;   // before a V_REF reading
  // VPTAT's 370 kohm into the tester's 100 pF is 37 us; 500 us leaves it within 10 uV.
  localparam real        VD_SETTLE_NS = 500000.0;  // before a V_d or VPTAT reading
  localparam real        TARGET_V     = 1.200;
  localparam real        TIE_V        = 1.0e-9;
  localparam logic [3:0] PINS         = 4'b0101;   // fuse code on the TRIM pins
  localparam real        WAKE_MAX_NS  = 10000.0;   // the specification's wake
  localparam real        SAMPLE_NS    = 10.0;
  localparam int         MAX_SAMPLES  = 10000;
  localparam real        CHOP_GAP_NS  = 10000.0;   // the model's default
  localparam real        CHOP_TOL_V   = 1.0e-9;

  logic       TCK = 1'b0;
  logic       TDI = 1'b0;
  logic       TLD = 1'b0;
  logic       TRST_N;
  logic       EN = 1'b0;
  logic       CHOP = 1'b0;
  logic [3:0] TRIM = PINS;
  logic       TDO;
  logic [3:0] C;
  logic       SVD;
  logic       SPTAT;
  logic       SVREF;
  logic       FSTART;
  real        temperature = 27.0;
  real        supply = CORNER_VDDA;
  real        VREF;
  real        VTEST;

  int         failures = 0;
  logic [7:0] shifted = 8'h00;  // what the shift register holds
  real        table_v[16];
  bit         table_read[16];

  tavref_tar register (
      .TCK, .TDI, .TLD, .TRST_N, .TRIM, .TDO, .C, .SVD, .SPTAT, .SVREF, .FSTART);

  tavref_model #(
      .VD0_V(VD0_V), .VGAP_V(VGAP_V), .ETA(ETA),
      .BASE_UNITS(BASE_UNITS), .STEP0_V(STEP0_V), .STEP_TC1(STEP_TC1), .STEP_TC2(STEP_TC2),
      .OFFSET0_V(OFFSET0_V), .OFFSET_TC1(OFFSET_TC1), .OFFSET_TC2(OFFSET_TC2),
      .CHOP_OFFSET_V(CHOP_OFFSET_V), .CHOP_RIPPLE_V(CHOP_RIPPLE_V), .CHOP_GAP_NS(CHOP_GAP_NS),
      .LINE_PER_V(LINE_PER_V),
      .WAKE_DELAY_NS(WAKE_DELAY_NS), .WAKE_TAU_NS(WAKE_TAU_NS),
      .VPTAT0_V(VPTAT0_V), .VPTAT_TC1(VPTAT_TC1), .VPTAT_TC2(VPTAT_TC2),
      .VD_CHANNEL_OHM(VD_CHANNEL_OHM), .VPTAT_CHANNEL_OHM(VPTAT_CHANNEL_OHM),
      .VREF_CHANNEL_OHM(VREF_CHANNEL_OHM)
  ) reference (
      .EN, .CHOP, .C, .SVD, .SPTAT, .SVREF, .FSTART, .TEMP_C(temperature), .VDDA(supply), .VREF,
      .VTEST);

  task automatic fail(input string what);
    failures++;
    $display("failure: %s at %t", what, $realtime);
  endtask

  // SERIAL ACCESS
  // TDI and TLD change half a period before each rising TCK.
  task automatic clock;
    #(TCK_NS / 2) TCK = 1'b1;
    #(TCK_NS / 2) TCK = 1'b0;
  endtask

  function automatic logic [7:0] word_of(input logic [3:0] code, input logic override,
                                         input logic fstart, input logic [1:0] channel);
    return {code, override, fstart, channel};
  endfunction

  task automatic check_outputs(input logic [7:0] word);
    logic [3:0] code;
    code = (TRST_N && word[3]) ? word[7:4] : TRIM;
    // Reduction XOR, since Icarus 13's $isunknown reads any concatenation as unknown.
    if ((^{TDO, C, SVD, SPTAT, SVREF, FSTART}) === 1'bx)
      fail($sformatf("register output unknown: %b", {TDO, C, SVD, SPTAT, SVREF, FSTART}));
    if (C !== code) fail($sformatf("C is %b, expected %b", C, code));
    if ({SVD, SPTAT, SVREF} !== {TRST_N && word[1:0] == 2'd1, TRST_N && word[1:0] == 2'd2,
                                 TRST_N && word[1:0] == 2'd3})
      fail($sformatf("selects %b for channel %0d", {SVD, SPTAT, SVREF}, word[1:0]));
    if (FSTART !== (TRST_N && word[2])) fail($sformatf("FSTART is %b", FSTART));
  endtask

  // Shifts a word in, bit 7 first; TDO shows the word before, bit 7 first, ahead of each edge.
  task automatic write_word(input logic [7:0] word);
    logic [7:0] readback;
    for (int index = 7; index >= 0; index--) begin
      #(TCK_NS / 2) TDI = word[index];
      readback[index] = TDO;
      #(TCK_NS / 2) TCK = 1'b1;
      #(TCK_NS / 2) TCK = 1'b0;
    end
    if (readback !== shifted) fail($sformatf("TDO read back %b, expected %b", readback, shifted));
    shifted = word;
    #(TCK_NS / 2) TLD = 1'b1;
    clock();
    TLD = 1'b0;
    #(TCK_NS);
    check_outputs(word);
  endtask

  // TRIM RULE
  task automatic read_code(input int code, output real volts);
    if (!table_read[code]) begin
      write_word(word_of(code, 1'b1, 1'b0, 2'd3));
      #(SETTLE_NS);
      table_v[code] = VTEST;
      table_read[code] = 1'b1;
      $display("read %0d %.9f", code, VTEST);
    end
    volts = table_v[code];
  endtask

  task automatic trim_search(output int chosen);
    int code;
    int trial;
    real low;
    real high;
    code = 0;
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      trial = code | (1 << bit_index);
      read_code(trial, low);
      if (low <= TARGET_V) code = trial;
    end
    read_code(code, low);
    if (low > TARGET_V) begin
      if (code != 0) fail($sformatf("code %0d reads above the target: not monotonic", code));
      chosen = 0;
    end else if (code == 15) begin
      chosen = 15;
    end else begin
      read_code(code + 1, high);
      if (high <= TARGET_V || high < low) fail($sformatf("codes %0d and %0d do not bracket", code, code + 1));
      chosen = ((TARGET_V - low) - (high - TARGET_V) <= TIE_V) ? code : code + 1;
    end
  endtask

  // WAKE
  // Samples V_REF from EN's rise; returns the time after which it stays within 1% of the end.
  // A fixed array: a queue of reals crashes Icarus 13's vvp.
  real samples[MAX_SAMPLES];

  task automatic wake_time(input real span_ns, output real settle_ns);
    int count;
    real final_v;
    count = 0;
    while (count * SAMPLE_NS <= span_ns && count < MAX_SAMPLES) begin
      samples[count] = VREF;
      count++;
      #(SAMPLE_NS);
    end
    if (count * SAMPLE_NS <= span_ns) fail("wake record longer than the sample store");
    final_v = samples[count - 1];
    settle_ns = 0.0;
    for (int index = 0; index < count; index++)
      if (!(samples[index] >= 0.99 * final_v && samples[index] <= 1.01 * final_v))
        settle_ns = (index + 1) * SAMPLE_NS;
  endtask

  // CHOP
  task automatic chop_clock(input real half_ns, input int toggles);
    repeat (toggles) #(half_ns) CHOP = !CHOP;
  endtask

  // V_REF's peak to peak and mean over span_ns, sampled between the clock's edges.
  task automatic chop_read(input real span_ns, output real ripple_v, output real mean_v);
    real low;
    real high;
    real sum;
    int count;
    #(SAMPLE_NS / 2);
    low = VREF;
    high = VREF;
    sum = 0.0;
    count = 0;
    repeat ($rtoi(span_ns / SAMPLE_NS)) begin
      if (VREF < low) low = VREF;
      if (VREF > high) high = VREF;
      sum += VREF;
      count++;
      #(SAMPLE_NS);
    end
    ripple_v = high - low;
    mean_v = sum / count;
  endtask

  // Four whole periods of a clock of half period half_ns, after toggles - 8 of its edges.
  task automatic chopped_run(input real half_ns, input int toggles, output real ripple_v,
                             output real mean_v);
    fork
      chop_clock(half_ns, toggles);
      begin
        #((toggles - 8) * half_ns);
        chop_read(8 * half_ns, ripple_v, mean_v);
      end
    join
  endtask

  int chosen;
  real settle_ns;
  real chopped_v;
  real ripple_v;
  real mean_v;
  real expected_ns;
  real reading;
  real held;

  initial begin
    $display("parameter VD0_V %.12e", VD0_V);
    $display("parameter VGAP_V %.12e", VGAP_V);
    $display("parameter ETA %.12e", ETA);
    $display("parameter BASE_UNITS %0d", BASE_UNITS);
    $display("parameter STEP0_V %.12e", STEP0_V);
    $display("parameter STEP_TC1 %.12e", STEP_TC1);
    $display("parameter STEP_TC2 %.12e", STEP_TC2);
    $display("parameter OFFSET0_V %.12e", OFFSET0_V);
    $display("parameter OFFSET_TC1 %.12e", OFFSET_TC1);
    $display("parameter OFFSET_TC2 %.12e", OFFSET_TC2);
    $display("parameter CHOP_OFFSET_V %.12e", CHOP_OFFSET_V);
    $display("parameter CHOP_RIPPLE_V %.12e", CHOP_RIPPLE_V);
    $display("parameter LINE_PER_V %.12e", LINE_PER_V);
    $display("parameter WAKE_DELAY_NS %.12e", WAKE_DELAY_NS);
    $display("parameter WAKE_TAU_NS %.12e", WAKE_TAU_NS);
    $display("parameter VPTAT0_V %.12e", VPTAT0_V);
    $display("parameter VPTAT_TC1 %.12e", VPTAT_TC1);
    $display("parameter VPTAT_TC2 %.12e", VPTAT_TC2);
    $display("parameter VD_CHANNEL_OHM %.12e", VD_CHANNEL_OHM);
    $display("parameter VPTAT_CHANNEL_OHM %.12e", VPTAT_CHANNEL_OHM);
    $display("parameter VREF_CHANNEL_OHM %.12e", VREF_CHANNEL_OHM);
    for (int code = 0; code < 16; code++) table_read[code] = 1'b0;
    $timeformat(-9, 1, " ns", 12);

    // RESET AND POWER-DOWN
    // TRST_N goes from unknown to low, which the register sees as the edge of its reset.
    TRST_N = 1'b0;
    #(10 * TCK_NS);
    check_outputs(8'h00);
    if (TDO !== 1'b0) fail("TDO not low in reset");
    if (VREF != 0.0) fail($sformatf("VREF %.6f in power-down", VREF));
    if (VTEST != 0.0) fail($sformatf("VTEST %.6f in power-down", VTEST));

    // WAKE FROM POWER-DOWN
    EN = 1'b1;
    fork
      wake_time(20.0 * WAKE_TAU_NS + WAKE_DELAY_NS, settle_ns);
      begin
        #(0.5 * WAKE_DELAY_NS);
        if (VREF != 0.0) fail($sformatf("VREF %.6f before the wake delay", VREF));
      end
    join
    expected_ns = WAKE_DELAY_NS + WAKE_TAU_NS * $ln(100.0);
    $display("wake settle %.6f", settle_ns / 1000.0);
    if (settle_ns > expected_ns + 3 * SAMPLE_NS || settle_ns < expected_ns - 3 * SAMPLE_NS)
      fail($sformatf("wake to 1%% in %.1f ns, the model's terms give %.1f ns", settle_ns, expected_ns));
    if (settle_ns > WAKE_MAX_NS) fail($sformatf("wake to 1%% in %.1f ns", settle_ns));

    // TRIM SEARCH AT 27 C
    TRST_N = 1'b1;
    #(2 * TCK_NS);
    check_outputs(8'h00);
    trim_search(chosen);
    write_word(word_of(chosen[3:0], 1'b1, 1'b0, 2'd3));
    #(SETTLE_NS);
    $display("code = %0d", chosen);
    $display("trim %0d %.9f %.9f", chosen, VREF, VTEST);
    if (!(VTEST < VREF)) fail("VTEST not below VREF on the VREF channel");
    held = VREF;

    // FORCED START-UP
    write_word(word_of(chosen[3:0], 1'b1, 1'b1, 2'd3));
    #(10 * TCK_NS);
    if (VREF == VREF) fail($sformatf("VREF %.6f reads valid with FSTART high", VREF));
    write_word(word_of(chosen[3:0], 1'b1, 1'b0, 2'd3));
    if (VREF != 0.0) fail($sformatf("VREF %.6f as the wake restarts after FSTART", VREF));
    #(WAKE_DELAY_NS + 20.0 * WAKE_TAU_NS);
    if (!(VREF >= 0.99 * held && VREF <= 1.01 * held))
      fail($sformatf("VREF %.6f after FSTART, %.6f before", VREF, held));

    // TEST CHANNELS
    write_word(word_of(chosen[3:0], 1'b1, 1'b0, 2'd1));
    #(VD_SETTLE_NS);
    $display("channel vd %.9f", VTEST);
    if (!(VTEST > 0.3 && VTEST < held)) fail($sformatf("V_d channel reads %.6f", VTEST));
    write_word(word_of(chosen[3:0], 1'b1, 1'b0, 2'd2));
    #(VD_SETTLE_NS);
    $display("channel vptat %.9f", VTEST);
    if (!(VTEST > 0.05 && VTEST < held)) fail($sformatf("VPTAT channel reads %.6f", VTEST));

    // TEMPERATURE SWEEP AT THE CHOSEN CODE, CHANNEL OFF
    write_word(word_of(chosen[3:0], 1'b1, 1'b0, 2'd0));
    for (int temp_c = -40; temp_c <= 85; temp_c += 5) begin
      temperature = temp_c;
      #(SETTLE_NS);
      $display("sweep %0d %.9f", temp_c, VREF);
    end
    temperature = 27.0;
    #(SETTLE_NS);

    // CHOPPED MODE AT THE CHOSEN CODE
    // Toggling at 1 MHz, and at 100 kHz, the buffer's offset gives way to the chopped residual
    // and V_REF carries the ripple. Stopped, or after a single step, V_REF is as it was held.
    chopped_v = held + (CHOP_OFFSET_V - OFFSET0_V) * (1.0 + LINE_PER_V * (supply - 1.8));
    chopped_run(500.0, 60, ripple_v, mean_v);
    $display("chop %.9f %.9f", ripple_v, mean_v);
    if (!(ripple_v >= CHOP_RIPPLE_V - CHOP_TOL_V && ripple_v <= CHOP_RIPPLE_V + CHOP_TOL_V))
      fail($sformatf("ripple %.9f at 1 MHz, expected %.9f", ripple_v, CHOP_RIPPLE_V));
    if (!(mean_v >= chopped_v - CHOP_TOL_V && mean_v <= chopped_v + CHOP_TOL_V))
      fail($sformatf("VREF's mean %.9f at 1 MHz, expected %.9f", mean_v, chopped_v));
    #(CHOP_GAP_NS + SETTLE_NS);
    chop_read(1000.0, ripple_v, mean_v);
    if (ripple_v != 0.0 || !(mean_v >= held - CHOP_TOL_V && mean_v <= held + CHOP_TOL_V))
      fail($sformatf("VREF %.9f, ripple %.9f after CHOP stopped", mean_v, ripple_v));
    CHOP = 1'b1;
    #(CHOP_GAP_NS / 2);
    chop_read(1000.0, ripple_v, mean_v);
    if (ripple_v != 0.0 || !(mean_v >= held - CHOP_TOL_V && mean_v <= held + CHOP_TOL_V))
      fail($sformatf("VREF %.9f, ripple %.9f after one step of CHOP", mean_v, ripple_v));
    #(CHOP_GAP_NS);
    CHOP = 1'b0;
    #(SETTLE_NS);
    if (!(VREF >= held - CHOP_TOL_V && VREF <= held + CHOP_TOL_V))
      fail($sformatf("VREF %.9f after two steps of CHOP wider than its gap", VREF));
    chopped_run(5000.0, 16, ripple_v, mean_v);
    if (!(ripple_v >= CHOP_RIPPLE_V - CHOP_TOL_V && ripple_v <= CHOP_RIPPLE_V + CHOP_TOL_V)
        || !(mean_v >= chopped_v - CHOP_TOL_V && mean_v <= chopped_v + CHOP_TOL_V))
      fail($sformatf("VREF's mean %.9f, ripple %.9f at 100 kHz", mean_v, ripple_v));
    CHOP = 1'bx;
    #(SAMPLE_NS);
    if (VREF == VREF) fail($sformatf("VREF %.6f reads valid with CHOP unknown", VREF));
    CHOP = 1'b0;
    #(CHOP_GAP_NS + SETTLE_NS);
    if (!(VREF >= held - CHOP_TOL_V && VREF <= held + CHOP_TOL_V))
      fail($sformatf("VREF %.9f after CHOP was unknown", VREF));

    // POWER-DOWN
    // The VREF channel is left selected: EN gates it, and the pin then falls through the tester.
    // CHOP runs at 1 MHz throughout.
    write_word(word_of(chosen[3:0], 1'b1, 1'b0, 2'd3));
    #(SETTLE_NS);
    reading = VTEST;
    fork
      chop_clock(500.0, 2 * $rtoi(SETTLE_NS / 1000.0) + 4);
      begin
        EN = 1'b0;
        #(2 * SAMPLE_NS);
        if (VREF != 0.0) fail($sformatf("VREF %.6f after EN fell", VREF));
        #(SETTLE_NS);
        if (VREF != 0.0) fail($sformatf("VREF %.6f in power-down with CHOP toggling", VREF));
        if (!(VTEST < reading)) fail("test pin not discharging in power-down");
      end
    join

    // RESET AGAIN
    TRST_N = 1'b0;
    #(2 * TCK_NS);
    check_outputs(8'h00);
    if (TDO !== 1'b0) fail("TDO not low in reset");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
