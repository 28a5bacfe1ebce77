`timescale 1ns/1ps

module system_top (
  // d_cosim takes the inputs, then the outputs, in this order, each bus MSB first
  input  logic        clk,
  input  logic [7:0]  q,
  input  logic [15:0] match,
  output logic        op_rd,
  output logic        op_wr,
  output logic        op_sr,
  output logic        op_cp,
  output logic [3:0]  a,
  output logic [15:0] xsel,
  output logic [7:0]  d,
  output logic [7:0]  m,
  output logic        rst_b,
  output logic [7:0]  err,
  output logic        done
);

  import sukmatch_pkg::*;

  localparam int STEPS       = 16;
  localparam int TIMEOUT     = 6;   // clocks without an answer while one is owed
  localparam int CYCLE_LIMIT = 36;  // clock edges before the verdict is forced

  logic        rst_n = 1'b0;
  logic [7:0]  cycle = 8'd0;
  logic [4:0]  step = 5'd0;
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

  initial begin
    err  = 8'd0;
    done = 1'b0;
  end

  sukmatch_ctrl controller (
    .clk, .rst_n,
    .cmd_valid, .cmd_ready, .cmd_op, .cmd_addr, .cmd_data, .cmd_mask,
    .rsp_valid, .rsp_kind, .rsp_addr, .rsp_data, .rsp_last, .count,
    .op_rd, .op_wr, .op_sr, .op_cp, .a, .xsel, .d, .m, .rst_b, .q, .match
  );

  // SCRIPT
  // Every SEARCH follows a macro WRITE, READ or COMPACT on the very next clock.
  always_comb begin
    {cmd_op, cmd_addr, cmd_data, cmd_mask} = {CMD_READ, 4'd0, 8'h00, 8'h00};
    case (step)
      5'd0:  {cmd_op, cmd_addr, cmd_data, cmd_mask} = {CMD_WRITE,  4'd0, 8'h31, 8'h00};
      5'd1:  {cmd_op, cmd_addr, cmd_data, cmd_mask} = {CMD_WRITE,  4'd1, 8'ha6, 8'h00};
      5'd2:  {cmd_op, cmd_addr, cmd_data, cmd_mask} = {CMD_WRITE,  4'd2, 8'h5b, 8'h00};
      5'd3:  {cmd_op, cmd_addr, cmd_data, cmd_mask} = {CMD_WRITE,  4'd3, 8'h26, 8'h00};
      5'd4:  {cmd_op, cmd_addr, cmd_data, cmd_mask} = {CMD_WRITE,  4'd4, 8'ha6, 8'h00};
      5'd5:  {cmd_op, cmd_addr, cmd_data, cmd_mask} = {CMD_WRITE,  4'd5, 8'hc4, 8'h00};
      5'd6:  {cmd_op, cmd_addr, cmd_data, cmd_mask} = {CMD_SEARCH, 4'd0, 8'ha6, 8'h00};
      5'd7:  {cmd_op, cmd_addr, cmd_data, cmd_mask} = {CMD_READ,   4'd1, 8'h00, 8'h00};
      5'd8:  {cmd_op, cmd_addr, cmd_data, cmd_mask} = {CMD_SEARCH, 4'd0, 8'h26, 8'h80};
      5'd9:  {cmd_op, cmd_addr, cmd_data, cmd_mask} = {CMD_READ,   4'd4, 8'h00, 8'h00};
      5'd10: {cmd_op, cmd_addr, cmd_data, cmd_mask} = {CMD_TOKEN,  4'd0, 8'h5b, 8'h00};
      5'd11: {cmd_op, cmd_addr, cmd_data, cmd_mask} = {CMD_SEARCH, 4'd0, 8'hc4, 8'h00};
      5'd12: {cmd_op, cmd_addr, cmd_data, cmd_mask} = {CMD_READ,   4'd2, 8'h00, 8'h00};
      5'd13: {cmd_op, cmd_addr, cmd_data, cmd_mask} = {CMD_READ,   4'd5, 8'h00, 8'h00};
      5'd14: {cmd_op, cmd_addr, cmd_data, cmd_mask} = {CMD_TOKEN,  4'd0, 8'h77, 8'h00};
      5'd15: {cmd_op, cmd_addr, cmd_data, cmd_mask} = {CMD_READ,   4'd5, 8'h00, 8'h00};
      default: ;
    endcase
  end

  assign cmd_valid = rst_n && (step < STEPS);

  // REFERENCE MODEL AND CHECKER
  // Answers are packed as {kind, addr, data, last} in a ring of owed answers.
  logic [7:0]  memory [16];
  int          words = 0;
  logic [15:0] owed [32];
  int          head = 0;
  int          tail = 0;
  int          silent = 0;

  initial
    for (int w = 0; w < 16; w++)
      memory[w] = 8'd0;

  function automatic logic [7:0] add_saturated(input logic [7:0] total, input int amount);
    return (int'(total) + amount > 255) ? 8'd255 : 8'(int'(total) + amount);
  endfunction

  task automatic owe(input logic [2:0] kind, input logic [3:0] addr, input logic [7:0] data,
                     input logic last);
    owed[tail % 32] = {kind, addr, data, last};
    tail++;
  endtask

  task automatic reference(input logic [2:0] op, input logic [3:0] addr,
                           input logic [7:0] data, input logic [7:0] mask);
    logic [15:0] hits;
    int          x;
    hits = 16'd0;
    for (int w = 0; w < words; w++)
      hits[w] = (((memory[w] ^ data) & ~mask) == 8'd0);
    x = -1;
    for (int w = 15; w >= 0; w--)
      if (hits[w])
        x = w;

    case (op)
      CMD_WRITE: begin
        memory[addr] = data;
        if (addr + 1 > words)
          words = addr + 1;
        owe(RSP_DONE, addr, 8'h00, 1'b1);
      end
      CMD_READ:
        owe(RSP_DATA, addr, memory[addr], 1'b1);
      CMD_SEARCH:
        if (x < 0)
          owe(RSP_MISS, 4'd0, 8'h00, 1'b1);
        else
          for (int w = 0; w < 16; w++)
            if (hits[w]) begin
              hits[w] = 1'b0;
              owe(RSP_MATCH, 4'(w), 8'h00, hits == 16'd0);
            end
      CMD_TOKEN:
        if (x >= 0) begin
          memory[x] = memory[words - 1];
          words--;
          owe(RSP_COMPACTED, 4'(x), 8'h00, 1'b1);
        end else if (words < 16) begin
          memory[words] = data;
          owe(RSP_PUSHED, 4'(words), 8'h00, 1'b1);
          words++;
        end else begin
          owe(RSP_FULL, 4'd0, 8'h00, 1'b1);
        end
      CMD_CLEAR: begin
        words = 0;
        owe(RSP_DONE, addr, 8'h00, 1'b1);
      end
      default:
        owe(RSP_ERROR, addr, 8'h00, 1'b1);
    endcase
  endtask

  always @(posedge clk) begin
    logic [15:0] answer;
    logic [7:0]  total;

    total = err;
    cycle <= cycle + 8'd1;
    rst_n <= (cycle >= 8'd1);

    // Answer check
    if (rsp_valid === 1'b1) begin
      answer = {rsp_kind, rsp_addr, rsp_data, rsp_last};
      silent = 0;
      if (head == tail) begin
        total = add_saturated(total, 1);
      end else begin
        if (answer !== owed[head % 32])
          total = add_saturated(total, 1);
        head++;
      end
    end else if (rsp_valid !== 1'b0 && rst_n) begin
      total = add_saturated(total, 1);
    end else if (head != tail) begin
      silent++;
      if (silent >= TIMEOUT) begin
        total = add_saturated(total, 1);
        head++;
        silent = 0;
      end
    end

    // Command issue
    if (cmd_valid && cmd_ready === 1'b1) begin
      reference(cmd_op, cmd_addr, cmd_data, cmd_mask);
      step <= step + 5'd1;
    end

    // Verdict
    if (!done && step == STEPS && head == tail) begin
      done <= 1'b1;
    end else if (!done && cycle == CYCLE_LIMIT - 1) begin
      total = add_saturated(total, (tail - head) + (STEPS - step));
      head  = tail;
      done <= 1'b1;
    end
    err <= total;
  end

endmodule
