// Test-access register of the tavref reference: shift, hold, trim select and channel decode.
`timescale 1ns / 1ps

module tavref_tar (
    input  logic       TCK,
    input  logic       TDI,
    input  logic       TLD,
    input  logic       TRST_N,
    input  logic [3:0] TRIM,
    output logic       TDO,
    output logic [3:0] C,
    output logic       SVD,
    output logic       SPTAT,
    output logic       SVREF,
    output logic       FSTART
);

  logic [7:0] shift;
  logic [7:0] hold;

  logic [1:0] channel;
  logic       override;
  logic [3:0] code;

  // SHIFT REGISTER
  always_ff @(posedge TCK or negedge TRST_N) begin
    if (!TRST_N) shift <= 8'h00;
    else if (!TLD) shift <= {shift[6:0], TDI};
  end

  // HOLDING REGISTER
  always_ff @(posedge TCK or negedge TRST_N) begin
    if (!TRST_N) hold <= 8'h00;
    else if (TLD) hold <= shift;
  end

  // FIELDS
  // TRST_N also gates the fields and TDO, so the outputs follow TRIM while reset is held even
  // where a simulator never saw TRST_N fall (an input that starts low gives no edge at time 0).
  assign channel  = TRST_N ? hold[1:0] : 2'd0;
  assign FSTART   = TRST_N & hold[2];
  assign override = TRST_N & hold[3];
  assign code     = hold[7:4];

  // OUTPUTS
  assign TDO   = TRST_N & shift[7];
  assign C     = override ? code : TRIM;
  assign SVD   = (channel == 2'd1);
  assign SPTAT = (channel == 2'd2);
  assign SVREF = (channel == 2'd3);

endmodule
