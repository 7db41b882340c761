// Self-checking testbench of the test-access register, with its reset test.
`timescale 1ns / 1ps

module tavref_tar_tb;

  localparam real HALF = 10.0;  // TCK at 20 ns

  // TRST_N starts low at time 0 with no edge, as the SoC holds it outside test.
  logic       tck = 1'b0;
  logic       tdi = 1'b0;
  logic       tld = 1'b0;
  logic       trst_n = 1'b0;
  logic [3:0] trim = 4'b1010;

  logic       tdo;
  logic [3:0] c;
  logic       svd, sptat, svref, fstart;

  tavref_tar dut (
      .TCK(tck), .TDI(tdi), .TLD(tld), .TRST_N(trst_n), .TRIM(trim),
      .TDO(tdo), .C(c), .SVD(svd), .SPTAT(sptat), .SVREF(svref), .FSTART(fstart));

  // REFERENCE MODEL
  logic [7:0] model_shift;
  logic [7:0] model_hold;

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;
  bit outputs_may_move = 1'b1;

  function automatic logic [7:0] expected_outputs(logic [7:0] hold, logic [3:0] pins);
    logic [3:0] code;
    code = hold[3] ? hold[7:4] : pins;
    return {code, hold[1:0] == 2'd1, hold[1:0] == 2'd2, hold[1:0] == 2'd3, hold[2]};
  endfunction

  function automatic logic [7:0] outputs();
    return {c, svd, sptat, svref, fstart};
  endfunction

  task automatic fail(string what);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0t: %s (outputs %b, tdo %b, hold model %h, shift model %h)",
               $time, what, outputs(), tdo, model_hold, model_shift);
  endtask

  task automatic check_outputs(string where);
    logic [7:0] expected;
    expected = expected_outputs(model_hold, trim);
    checks++;
    if (outputs() !== expected)
      fail($sformatf("%s: outputs %b, expected %b", where, outputs(), expected));
  endtask

  task automatic check_tdo(logic expected, string where);
    checks++;
    if (tdo !== expected) fail($sformatf("%s: TDO %b, expected %b", where, tdo, expected));
  endtask

  // STROBE WATCH
  // Between strobes, resets and TRIM changes, no output may move at all.
  always @(c or svd or sptat or svref or fstart)
    if (!outputs_may_move) fail("output moved outside a strobe, reset or TRIM change");

  // TRANSITION COVERAGE
  logic [7:0] seen_rise = 8'h00;
  logic [7:0] seen_fall = 8'h00;
  logic [7:0] previous = 8'h00;

  task automatic note_transitions();
    logic [7:0] now;
    now = outputs();
    seen_rise |= ~previous & now;
    seen_fall |= previous & ~now;
    previous = now;
  endtask

  // TCK CYCLE
  task automatic clock_edge();
    #(HALF) tck = 1'b1;
    #(HALF) tck = 1'b0;
  endtask

  task automatic shift_bit(logic bit_in);
    tdi = bit_in;
    clock_edge();
    if (trst_n) model_shift = {model_shift[6:0], bit_in};
  endtask

  // SHIFT A WORD
  // MSB first; TDO is read before each rising edge and must give the old word, bit 7 first.
  task automatic shift_word(logic [7:0] word);
    logic [7:0] old;
    old = model_shift;
    tld = 1'b0;
    for (int i = 7; i >= 0; i--) begin
      check_tdo(old[i], $sformatf("readback of bit %0d of %h", i, old));
      shift_bit(word[i]);
      check_outputs($sformatf("after shifting bit %0d of %h", i, word));
    end
    check_tdo(word[7], $sformatf("bit 7 of %h after the shift", word));
  endtask

  task automatic strobe();
    tld = 1'b1;
    #(HALF);
    outputs_may_move = 1'b1;
    tck = 1'b1;
    if (trst_n) model_hold = model_shift;
    #(HALF) tck = 1'b0;
    check_outputs("after the strobe");
    check_tdo(model_shift[7], "TDO across the strobe");
    outputs_may_move = 1'b0;
    tld = 1'b0;
  endtask

  task automatic write_word(logic [7:0] word);
    previous = outputs();
    shift_word(word);
    strobe();
    note_transitions();
  endtask

  task automatic set_trim(logic [3:0] value);
    outputs_may_move = 1'b1;
    trim = value;
    #1;
    check_outputs($sformatf("TRIM pins at %h", value));
    outputs_may_move = 1'b0;
  endtask

  // RESET CHECKS
  task automatic count_unknown(string where);
    string names[9] = '{"FSTART", "SVREF", "SPTAT", "SVD", "C[0]", "C[1]", "C[2]", "C[3]", "TDO"};
    logic [8:0] bits;
    bits = {tdo, outputs()};
    for (int i = 0; i < 9; i++)
      if (bits[i] === 1'bx || bits[i] === 1'bz) begin
        unknown_outputs++;
        $display("UNKNOWN at %0t: %s, %s is %b", $time, where, names[i], bits[i]);
      end
  endtask

  task automatic check_cleared(string where);
    checks++;
    if (outputs() !== {trim, 4'b0000} || tdo !== 1'b0)
      fail($sformatf("%s: outputs %b and TDO %b, expected cleared with C at TRIM %h",
                     where, outputs(), tdo, trim));
  endtask

  task automatic assert_reset();
    outputs_may_move = 1'b1;
    trst_n = 1'b0;
    model_shift = 8'h00;
    model_hold = 8'h00;
    #1;
  endtask

  task automatic release_reset();
    #(HALF / 2) trst_n = 1'b1;
    #1;
    check_cleared("after TRST_N rises");
    outputs_may_move = 1'b0;
    note_transitions();
  endtask

  // RESET DURING A WRITE
  // point 0 to 7: after that many shift edges; 8: with TLD high for the strobe.
  // high_phase: TRST_N falls while TCK is high, after that point's rising edge, else before it.
  task automatic reset_during_write(int point, bit high_phase);
    logic [7:0] loaded, word;
    string where;
    loaded = 8'hAF;  // code 10, override, FSTART, VREF channel
    word = 8'h5E;  // code 5, override, FSTART, VPTAT channel
    where = $sformatf("reset at point %0d, TCK %s", point, high_phase ? "high" : "low");
    write_word(loaded);
    tld = 1'b0;
    for (int i = 7; i >= 0; i--) begin
      if (7 - i == point) break;
      shift_bit(word[i]);
    end
    if (point == 8) tld = 1'b1;
    else tdi = word[7-point];
    #(HALF);
    if (high_phase) begin
      outputs_may_move = tld;
      tck = 1'b1;
      if (tld) model_hold = model_shift;
      else model_shift = {model_shift[6:0], tdi};
      #1;
      if (tld) check_outputs({where, ", strobe before the reset"});
      #(HALF / 2 - 1);
    end
    assert_reset();
    check_cleared(where);
    #(HALF / 2) tck = 1'b0;
    #(HALF / 2);

    // Edges under reset change nothing.
    tdi = 1'b1;
    repeat (3) clock_edge();
    tld = 1'b1;
    clock_edge();
    tld = 1'b0;
    check_cleared({where, ", clocked under reset"});
    release_reset();

    // The shift register reads back empty.
    for (int i = 7; i >= 0; i--) begin
      check_tdo(1'b0, {where, ", readback after reset"});
      shift_bit(1'b0);
    end
    check_cleared({where, ", after the readback"});
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 1, " ns", 1);

    // RESET FROM TIME 0
    #1;
    count_unknown("TRST_N low from time 0");
    tck = 1'b1;
    #(HALF) tck = 1'b0;
    #(HALF);
    count_unknown("TRST_N low from time 0, one TCK edge");

    // RESET PULSED
    trst_n = 1'b1;
    #(2 * HALF);
    trst_n = 1'b0;
    #(2 * HALF);
    count_unknown("TRST_N pulsed, still low");
    trst_n = 1'b1;
    #(2 * HALF);
    count_unknown("TRST_N pulsed, released");
    model_shift = 8'h00;
    model_hold = 8'h00;
    check_cleared("after the reset pulse");
    previous = outputs();
    outputs_may_move = 1'b0;

    // EVERY WORD, TRIM PINS AGAINST THE OVERRIDE
    // Words count up, so each bit is written both ways; each is held against all TRIM codes.
    for (int word = 0; word < 256; word++) begin
      write_word(word[7:0]);
      for (int pins = 0; pins < 16; pins++) set_trim(pins[3:0]);
      set_trim(~word[7:4]);
    end
    for (int word = 255; word >= 0; word -= 17) begin
      write_word(word[7:0]);
      set_trim(word[7:4] ^ 4'b0101);
    end

    // STROBE WITHOUT A SHIFT
    // A second strobe copies the same word again, and TDO keeps its bit.
    write_word(8'hC6);
    strobe();
    check_tdo(1'b1, "TDO after a repeated strobe");

    // RESET AT EVERY POINT OF A WRITE
    for (int point = 0; point <= 8; point++) begin
      reset_during_write(point, 1'b0);
      reset_during_write(point, 1'b1);
    end

    // COVERAGE
    for (int i = 0; i < 8; i++) begin
      if (!seen_rise[i]) fail($sformatf("output bit %0d never rose on a strobe", i));
      if (!seen_fall[i]) fail($sformatf("output bit %0d never fell on a strobe or reset", i));
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
