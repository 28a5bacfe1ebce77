`timescale 1ns/1ps

module system_top_tb;

  logic        clk = 1'b0;
  logic [7:0]  q, model_q;
  logic [15:0] match, model_match;
  logic        op_rd, op_wr, op_sr, op_cp, rst_b;
  logic [3:0]  a;
  logic [15:0] xsel;
  logic [7:0]  d, m, err;
  logic        done;
  logic        constant_macro;
  int          edges = 0;
  int          done_edge = -1;

  // First rise at 5 ns, as in the decks
  initial begin
    #5;
    forever begin
      clk = 1'b1;
      #5;
      clk = 1'b0;
      #5;
    end
  end

  system_top top (.*);

  carm_macro_beh macro (
    .clk, .rst_b, .op_rd, .op_wr, .op_sr, .op_cp, .a, .xsel, .d, .m, .q(model_q), .match(model_match)
  );

  // +constant_macro holds q and match as the co-simulation smoke deck does
  assign q     = constant_macro ? 8'ha6 : model_q;
  assign match = constant_macro ? 16'h0012 : model_match;

  always @(posedge clk) begin
    if ($test$plusargs("trace"))
      $display("edge %0d t=%0t rst_n %b ready %b valid %b step %0d op %0d addr %0d data %h mask %h | ops %b a %0d xsel %h d %h m %h | rsp %b kind %0d addr %0d data %h last %b | count %0d q %h match %h err %0d done %b",
               edges, $time, top.rst_n, top.cmd_ready, top.cmd_valid, top.step, top.cmd_op, top.cmd_addr,
               top.cmd_data, top.cmd_mask, {op_rd, op_wr, op_sr, op_cp}, a, xsel, d, m, top.rsp_valid,
               top.rsp_kind, top.rsp_addr, top.rsp_data, top.rsp_last, top.count, q, match, err, done);
    edges++;
    if (done === 1'b1 && done_edge < 0)
      done_edge = edges - 1;
  end

  initial begin
    constant_macro = $test$plusargs("constant_macro");
    #400;
    $display("done_edge = %0d", done_edge);
    $display("system_errors = %0d", (done === 1'b1) ? err : 255);
    $finish;
  end

endmodule
