// Long records of the tavref model: every code over temperature and supply, and the wake against EN timing.
`timescale 1ns / 1ps

module tavref_model_sweep;

  // Written by benches/model.py from the block runs of one corner.
  `include "tavref_model_parameters.svh"

  localparam real SAMPLE_NS = 10.0;
  localparam real RECORD_NS = 40000.0;  // wake records, from the event

  logic       EN = 1'b0;
  logic [3:0] C = 4'd0;
  real        temperature = 27.0;
  real        supply = 1.8;
  real        VREF;
  real        VTEST;

  tavref_model #(
      .VD0_V(VD0_V), .VGAP_V(VGAP_V), .ETA(ETA),
      .BASE_UNITS(BASE_UNITS), .STEP0_V(STEP0_V), .STEP_TC1(STEP_TC1), .STEP_TC2(STEP_TC2),
      .OFFSET0_V(OFFSET0_V), .OFFSET_TC1(OFFSET_TC1), .OFFSET_TC2(OFFSET_TC2),
      .LINE_PER_V(LINE_PER_V),
      .WAKE_DELAY_NS(WAKE_DELAY_NS), .WAKE_TAU_NS(WAKE_TAU_NS),
      .VPTAT0_V(VPTAT0_V), .VPTAT_TC1(VPTAT_TC1), .VPTAT_TC2(VPTAT_TC2),
      .VD_CHANNEL_OHM(VD_CHANNEL_OHM), .VPTAT_CHANNEL_OHM(VPTAT_CHANNEL_OHM),
      .VREF_CHANNEL_OHM(VREF_CHANNEL_OHM)
  ) reference (
      .EN, .CHOP(1'b0), .C, .SVD(1'b0), .SPTAT(1'b0), .SVREF(1'b0), .FSTART(1'b0),
      .TEMP_C(temperature), .VDDA(supply), .VREF, .VTEST);

  // Samples V_REF from now until stop; returns when it last left 1% of final_v, from origin
  // (0 when it never did after origin).
  task automatic settle_after(input realtime origin, input realtime stop, input real final_v,
                              output real settle_ns);
    realtime outside;
    outside = origin;
    while ($realtime < stop) begin
      if (!(VREF >= 0.99 * final_v && VREF <= 1.01 * final_v)) outside = $realtime + SAMPLE_NS;
      #(SAMPLE_NS);
    end
    settle_ns = (outside > origin) ? outside - origin : 0.0;
  endtask

  real final_v;
  real settle_ns;
  real ramp_ns;
  real crossing_ns;
  real enable_ns;
  realtime start;
  real off_ns[7] = '{100.0, 300.0, 1000.0, 3000.0, 10000.0, 30000.0, 100000.0};
  real ramp_us[2] = '{1.0, 1000.0};
  real en_share[5] = '{0.0, 0.5, 0.9, 1.0, 2.0};  // EN's rise, in ramp times from its start

  initial begin
    // EVERY CODE
    // +timing_only leaves this grid out, for the unit tests of the wake records.
    EN = 1'b1;
    #(WAKE_DELAY_NS + 40.0 * WAKE_TAU_NS);
    for (int code = 0; code < 16 && !$test$plusargs("timing_only"); code++) begin
      C = code;
      for (int vdda_mv = 1700; vdda_mv <= 1900; vdda_mv += 100) begin
        supply = vdda_mv / 1000.0;
        for (int temp_c = -40; temp_c <= 85; temp_c += 5) begin
          temperature = temp_c;
          #(40.0 * WAKE_TAU_NS);
          $display("point %0d %0d %.3f %.9f", code, temp_c, supply, VREF);
        end
        temperature = 27.0;
        #(40.0 * WAKE_TAU_NS);
        $display("point %0d 27 %.3f %.9f", code, supply, VREF);
      end
    end

    // WAKE AGAINST EN'S OFF TIME
    C = 4'd8;
    supply = 1.8;
    temperature = 27.0;
    #(40.0 * WAKE_TAU_NS);
    final_v = VREF;
    foreach (off_ns[index]) begin
      EN = 1'b0;
      #(off_ns[index]);
      EN = 1'b1;
      settle_after($realtime, $realtime + RECORD_NS, final_v, settle_ns);
      $display("off %.1f %.3f", off_ns[index] / 1000.0, settle_ns / 1000.0);
    end

    // EN AGAINST A SUPPLY RAMP
    // VDDA ramps from 0 to 1.8 V; the settling is counted from VDDA's crossing of 1.7 V, as in
    // the ramp row, and from EN's rise.
    foreach (ramp_us[ramp]) begin
      foreach (en_share[share]) begin
        EN = 1'b0;
        supply = 0.0;
        #(1000.0);
        ramp_ns = ramp_us[ramp] * 1000.0;
        start = $realtime;
        crossing_ns = ramp_ns * 1.7 / 1.8;
        enable_ns = en_share[share] * ramp_ns;
        fork
          begin
            while ($realtime - start < ramp_ns) begin
              supply = 1.8 * ($realtime - start) / ramp_ns;
              #(SAMPLE_NS);
            end
            supply = 1.8;
          end
          begin
            #(enable_ns);
            EN = 1'b1;
          end
          begin
            #(crossing_ns);
            settle_after(start + crossing_ns,
                         start + ((enable_ns > crossing_ns) ? enable_ns : crossing_ns) + RECORD_NS,
                         final_v, settle_ns);
          end
        join
        $display("ramp %.1f %.2f %.3f %.3f", ramp_us[ramp], en_share[share], settle_ns / 1000.0,
                 (crossing_ns + settle_ns - enable_ns) / 1000.0);
      end
    end

    $display("done");
    $finish;
  end

endmodule
