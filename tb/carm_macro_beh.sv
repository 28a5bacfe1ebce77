`timescale 1ns/1ps

module carm_macro_beh (
  input  logic        clk,
  input  logic        rst_b,
  input  logic        op_rd,
  input  logic        op_wr,
  input  logic        op_sr,
  input  logic        op_cp,
  input  logic [3:0]  a,
  input  logic [15:0] xsel,
  input  logic [7:0]  d,
  input  logic [7:0]  m,
  output logic [7:0]  q,
  output logic [15:0] match
);

  logic [7:0] memory [16];
  logic [7:0] source;

  initial begin
    for (int w = 0; w < 16; w++)
      memory[w] = 8'd0;
    q     = 8'd0;
    match = 16'd0;
  end

  // SEARCH PRECHARGE
  // Every flag goes high late in the high phase of a search, as the flag
  // latches open on precharged match lines.
  always @(posedge clk) begin
    #2;
    if (op_sr === 1'b1 && rst_b === 1'b1)
      match = 16'hffff;
  end

  // EVALUATION
  // Inputs are taken at the clock fall, where the macro's input latches close.
  // Results settle within the low phase and hold until the next operation.
  // A held RST_B clears the op latches, so the cycle is a NOP.
  always @(negedge clk) begin
    if (rst_b !== 1'b1) ;
    else case ({op_rd, op_wr, op_sr, op_cp})
      4'b0000: ;
      4'b1000: q <= #3 memory[a];
      4'b0100: memory[a] <= d;
      4'b0010:
        for (int w = 0; w < 16; w++)
          match[w] <= #2 (((memory[w] ^ d) & ~m) == 8'd0);
      4'b0001: begin
        source = memory[a];
        q <= #3 source;
        for (int w = 0; w < 16; w++)
          if (xsel[w])
            memory[w] <= source;
      end
      default: begin
        q     <= 8'bx;
        match <= 16'bx;
      end
    endcase
  end

endmodule
