`timescale 1ns/1ps

module reset_test;

  import sukmatch_pkg::*;

  localparam int OUTPUTS = 16;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cmd_valid;
  logic        cmd_ready;
  logic [2:0]  cmd_op;
  logic [3:0]  cmd_addr;
  logic [7:0]  cmd_data;
  logic [7:0]  cmd_mask;
  logic        rsp_valid;
  logic [2:0]  rsp_kind;
  logic [3:0]  rsp_addr;
  logic [7:0]  rsp_data;
  logic        rsp_last;
  logic [4:0]  count;
  logic        op_rd, op_wr, op_sr, op_cp, rst_b;
  logic [3:0]  a;
  logic [15:0] xsel;
  logic [7:0]  d, m, q, model_q;
  logic [15:0] match, model_match;
  logic        use_model = 1'b0;

  always #5 clk = ~clk;

  sukmatch_ctrl dut (.*);

  carm_macro_beh macro (
    .clk, .rst_b, .op_rd, .op_wr, .op_sr, .op_cp, .a, .xsel, .d, .m, .q(model_q), .match(model_match)
  );

  // The macro's outputs stay unknown until the model takes over.
  assign q     = use_model ? model_q : 8'bx;
  assign match = use_model ? model_match : 16'bx;

  // OUTPUT CHECK
  logic [OUTPUTS-1:0] unknown = '0;
  logic               checking = 1'b0;
  string              names [OUTPUTS] = '{"cmd_ready", "rsp_valid", "rsp_kind", "rsp_addr", "rsp_data",
                                          "rsp_last", "count", "op_rd", "op_wr", "op_sr", "op_cp",
                                          "a", "xsel", "d", "m", "rst_b"};

  always @(negedge clk) begin
    if (checking) begin
      unknown[0]  |= $isunknown(cmd_ready);
      unknown[1]  |= $isunknown(rsp_valid);
      unknown[2]  |= $isunknown(rsp_kind);
      unknown[3]  |= $isunknown(rsp_addr);
      unknown[4]  |= $isunknown(rsp_data);
      unknown[5]  |= $isunknown(rsp_last);
      unknown[6]  |= $isunknown(count);
      unknown[7]  |= $isunknown(op_rd);
      unknown[8]  |= $isunknown(op_wr);
      unknown[9]  |= $isunknown(op_sr);
      unknown[10] |= $isunknown(op_cp);
      unknown[11] |= $isunknown(a);
      unknown[12] |= $isunknown(xsel);
      unknown[13] |= $isunknown(d);
      unknown[14] |= $isunknown(m);
      unknown[15] |= $isunknown(rst_b);
    end
  end

  task automatic send(input logic [2:0] op, input logic [3:0] addr,
                      input logic [7:0] data, input logic [7:0] mask);
    cmd_valid <= 1'b1;
    cmd_op    <= op;
    cmd_addr  <= addr;
    cmd_data  <= data;
    cmd_mask  <= mask;
    do @(posedge clk); while (cmd_ready !== 1'b1);
    cmd_valid <= 1'b0;
    cmd_op    <= 3'bx;
    cmd_addr  <= 4'bx;
    cmd_data  <= 8'bx;
    cmd_mask  <= 8'bx;
  endtask

  // SEQUENCE
  // Every input but the clock is unknown during reset, and the command fields
  // stay unknown whenever cmd_valid is low.
  initial begin
    rst_n     = 1'b0;
    cmd_valid = 1'bx;
    cmd_op    = 3'bx;
    cmd_addr  = 4'bx;
    cmd_data  = 8'bx;
    cmd_mask  = 8'bx;

    @(posedge clk);
    checking = 1'b1;
    @(posedge clk);
    rst_n <= 1'b1;

    // Unknown operation on the first edge after reset, macro outputs still unknown
    send(3'd5, 4'd6, 8'bx, 8'bx);
    repeat (8) @(posedge clk);

    // Traffic through the macro model
    use_model = 1'b1;
    send(CMD_WRITE, 4'd0, 8'h31, 8'h00);
    send(CMD_WRITE, 4'd1, 8'h31, 8'h00);
    send(CMD_READ, 4'd1, 8'h00, 8'h00);
    send(3'd6, 4'd1, 8'bx, 8'bx);
    send(CMD_SEARCH, 4'd0, 8'h31, 8'h00);
    send(3'd7, 4'd2, 8'bx, 8'bx);
    send(CMD_TOKEN, 4'd0, 8'h31, 8'h00);
    send(CMD_TOKEN, 4'd0, 8'h55, 8'h0f);
    send(CMD_CLEAR, 4'd0, 8'h00, 8'h00);
    send(3'd7, 4'd0, 8'bx, 8'bx);
    repeat (8) @(posedge clk);

    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i])
        $display("unknown after reset: %s", names[i]);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

  // WATCHDOG
  // An unknown cmd_ready can hold send() forever. The watchdog prints no figure,
  // so benches/logic.sh fails on a hung test.
  initial begin
    #100us;
    $display("watchdog: reset test did not finish");
    $finish;
  end

endmodule
