`timescale 1ns/1ps

module sukmatch_ctrl_tb;

  import sukmatch_pkg::*;

  localparam logic [3:0] MACRO_NOP     = 4'b0000;
  localparam logic [3:0] MACRO_READ    = 4'b1000;
  localparam logic [3:0] MACRO_WRITE   = 4'b0100;
  localparam logic [3:0] MACRO_SEARCH  = 4'b0010;
  localparam logic [3:0] MACRO_COMPACT = 4'b0001;

  localparam int RANDOM_COMMANDS = 4000;
  localparam int IDLE_TIMEOUT    = 64;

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
  logic [7:0]  d, m, q;
  logic [15:0] match;

  always #5 clk = ~clk;

  sukmatch_ctrl dut (.*);

  carm_macro_beh macro (
    .clk, .rst_b, .op_rd, .op_wr, .op_sr, .op_cp, .a, .xsel, .d, .m, .q, .match
  );

  // REFERENCE MODEL
  // Responses are packed as {kind, addr, data, last}.
  logic [7:0]  ref_memory [16];
  int          ref_count;
  logic [15:0] expected [$];
  logic [15:0] seen [$];
  logic [15:0] wanted [$];
  logic [3:0]  trace [$];
  int          failures = 0;

  int covered_match = 0, covered_miss = 0, covered_compact = 0, covered_top = 0;
  int covered_push = 0, covered_full = 0, covered_multi = 0, covered_error = 0;

  logic [7:0] pool [8];

  function automatic logic [15:0] pack(input logic [2:0] kind, input logic [3:0] addr,
                                       input logic [7:0] data, input logic last);
    return {kind, addr, data, last};
  endfunction

  function automatic logic [15:0] search_hits(input logic [7:0] key, input logic [7:0] mask);
    logic [15:0] hits = 16'd0;
    for (int w = 0; w < ref_count; w++)
      hits[w] = (((ref_memory[w] ^ key) & ~mask) == 8'd0);
    return hits;
  endfunction

  function automatic int lowest(input logic [15:0] bits);
    for (int w = 0; w < 16; w++)
      if (bits[w])
        return w;
    return -1;
  endfunction

  task automatic reference_apply(input logic [2:0] op, input logic [3:0] addr,
                                 input logic [7:0] data, input logic [7:0] mask);
    logic [15:0] hits;
    int          x;
    case (op)
      CMD_WRITE: begin
        ref_memory[addr] = data;
        if (addr + 1 > ref_count)
          ref_count = addr + 1;
        expected.push_back(pack(RSP_DONE, addr, 8'd0, 1'b1));
      end
      CMD_READ:
        expected.push_back(pack(RSP_DATA, addr, ref_memory[addr], 1'b1));
      CMD_SEARCH: begin
        hits = search_hits(data, mask);
        if (hits == 16'd0) begin
          expected.push_back(pack(RSP_MISS, 4'd0, 8'd0, 1'b1));
          covered_miss++;
        end else begin
          if ($countones(hits) > 1)
            covered_multi++;
          covered_match++;
          while (hits != 16'd0) begin
            x = lowest(hits);
            hits[x] = 1'b0;
            expected.push_back(pack(RSP_MATCH, 4'(x), 8'd0, hits == 16'd0));
          end
        end
      end
      CMD_TOKEN: begin
        hits = search_hits(data, mask);
        if (hits != 16'd0) begin
          x = lowest(hits);
          if (x != ref_count - 1) begin
            ref_memory[x] = ref_memory[ref_count - 1];
            covered_compact++;
          end else begin
            covered_top++;
          end
          ref_count--;
          expected.push_back(pack(RSP_COMPACTED, 4'(x), 8'd0, 1'b1));
        end else if (ref_count < 16) begin
          ref_memory[ref_count] = data;
          expected.push_back(pack(RSP_PUSHED, 4'(ref_count), 8'd0, 1'b1));
          ref_count++;
          covered_push++;
        end else begin
          expected.push_back(pack(RSP_FULL, 4'd0, 8'd0, 1'b1));
          covered_full++;
        end
      end
      CMD_CLEAR: begin
        ref_count = 0;
        expected.push_back(pack(RSP_DONE, addr, 8'd0, 1'b1));
      end
      default: begin
        expected.push_back(pack(RSP_ERROR, addr, 8'd0, 1'b1));
        covered_error++;
      end
    endcase
  endtask

  // RESPONSE MONITOR
  always @(posedge clk) begin
    logic [15:0] got, want_now;
    if (rst_n === 1'b1 && rsp_valid !== 1'b0) begin
      got = {rsp_kind, rsp_addr, rsp_data, rsp_last};
      seen.push_back(got);
      if (rsp_valid !== 1'b1) begin
        failures++;
        $display("%0t: rsp_valid unknown", $time);
      end else if (expected.size() == 0) begin
        failures++;
        $display("%0t: unexpected response %h", $time, got);
      end else begin
        want_now = expected.pop_front();
        if (got !== want_now) begin
          failures++;
          $display("%0t: response kind %0d addr %0d data %h last %b, expected kind %0d addr %0d data %h last %b",
                   $time, got[15:13], got[12:9], got[8:1], got[0],
                   want_now[15:13], want_now[12:9], want_now[8:1], want_now[0]);
        end
      end
    end
  end

  // MACRO PORT MONITOR
  always @(posedge clk) begin
    logic [3:0] ops;
    if (rst_b !== rst_n) begin
      failures++;
      $display("%0t: macro reset %b while the system reset is %b", $time, rst_b, rst_n);
    end
    if (rst_n === 1'b1) begin
      ops = {op_rd, op_wr, op_sr, op_cp};
      trace.push_back(ops);
      if ($isunknown(ops) || $countones(ops) > 1) begin
        failures++;
        $display("%0t: macro operation not one-hot: %b", $time, ops);
      end
      if (op_cp === 1'b1 && ($countones(xsel) != 1 || xsel[a] !== 1'b0)) begin
        failures++;
        $display("%0t: compact with xsel %h and a %0d", $time, xsel, a);
      end
    end
  end

  // DRIVER
  task automatic send(input logic [2:0] op, input logic [3:0] addr,
                      input logic [7:0] data, input logic [7:0] mask);
    cmd_valid <= 1'b1;
    cmd_op    <= op;
    cmd_addr  <= addr;
    cmd_data  <= data;
    cmd_mask  <= mask;
    do @(posedge clk); while (cmd_ready !== 1'b1);
    reference_apply(op, addr, data, mask);
    cmd_valid <= 1'b0;
  endtask

  task automatic wait_idle();
    int waited = 0;
    while (expected.size() != 0 && waited < IDLE_TIMEOUT) begin
      @(posedge clk);
      waited++;
    end
    if (expected.size() != 0) begin
      failures += expected.size();
      $display("%0t: %0d responses never arrived", $time, expected.size());
      expected.delete();
    end
    repeat (2) @(posedge clk);
    if (count !== 5'(ref_count)) begin
      failures++;
      $display("%0t: count %0d, expected %0d", $time, count, ref_count);
    end
  endtask

  task automatic check_memory(input string label);
    for (int w = 0; w < 16; w++)
      if (macro.memory[w] !== ref_memory[w]) begin
        failures++;
        $display("%s: word %0d holds %h, expected %h", label, w, macro.memory[w], ref_memory[w]);
      end
  endtask

  task automatic want(input logic [2:0] kind, input logic [3:0] addr,
                      input logic [7:0] data, input logic last);
    wanted.push_back(pack(kind, addr, data, last));
  endtask

  // Compares what the controller answered since the last call with a literal list.
  task automatic check_answers(input string label);
    if (seen.size() != wanted.size()) begin
      failures++;
      $display("%s: %0d responses, expected %0d", label, seen.size(), wanted.size());
    end else begin
      for (int i = 0; i < seen.size(); i++)
        if (seen[i] !== wanted[i]) begin
          failures++;
          $display("%s: response %0d is %h, expected %h", label, i, seen[i], wanted[i]);
        end
    end
    seen.delete();
    wanted.delete();
  endtask

  function automatic int trace_ops(input logic [3:0] op);
    int n = 0;
    for (int i = 0; i < trace.size(); i++)
      if (trace[i] == op)
        n++;
    return n;
  endfunction

  // Macro operation next issued on the clock right after first
  task automatic check_handover(input string label, input logic [3:0] first, input logic [3:0] next);
    int found = 0;
    for (int i = 0; i + 1 < trace.size(); i++)
      if (trace[i] == first && trace[i + 1] == next)
        found = 1;
    if (!found) begin
      failures++;
      $display("%s: no %b directly followed by %b on the macro port", label, first, next);
    end
  endtask

  // DIRECTED CASES
  task automatic directed();
    int         stalled;
    logic [7:0] saved [16];

    // Reset
    if (cmd_ready !== 1'b1 || count !== 5'd0 || rsp_valid !== 1'b0 ||
        {op_rd, op_wr, op_sr, op_cp} !== MACRO_NOP) begin
      failures++;
      $display("reset: ready %b count %0d rsp_valid %b ops %b", cmd_ready, count, rsp_valid,
               {op_rd, op_wr, op_sr, op_cp});
    end

    // Unknown operation as the first command after reset
    trace.delete();
    send(3'd7, 4'd15, 8'hff, 8'h00);
    wait_idle();
    want(RSP_ERROR, 4'd15, 8'h00, 1'b1);
    check_answers("unknown operation after reset");
    if (trace_ops(MACRO_NOP) != trace.size()) begin
      failures++;
      $display("unknown operation after reset drove the macro");
    end

    // Write words 0 to 5, back to back
    trace.delete();
    send(CMD_WRITE, 4'd0, 8'h31, 8'h00);
    send(CMD_WRITE, 4'd1, 8'ha6, 8'h00);
    send(CMD_WRITE, 4'd2, 8'h5b, 8'h00);
    send(CMD_WRITE, 4'd3, 8'h26, 8'h00);
    send(CMD_WRITE, 4'd4, 8'ha6, 8'h00);
    send(CMD_WRITE, 4'd5, 8'hc4, 8'h00);
    send(CMD_SEARCH, 4'd0, 8'ha6, 8'h00);
    wait_idle();
    for (int w = 0; w < 6; w++)
      want(RSP_DONE, 4'(w), 8'h00, 1'b1);
    want(RSP_MATCH, 4'd1, 8'h00, 1'b0);
    want(RSP_MATCH, 4'd4, 8'h00, 1'b1);
    check_answers("write then search, two matches");
    check_handover("write then search", MACRO_WRITE, MACRO_SEARCH);
    check_memory("write 0 to 5");

    // Search with the MSB masked, right after a read
    trace.delete();
    send(CMD_READ, 4'd1, 8'h00, 8'h00);
    send(CMD_SEARCH, 4'd0, 8'h26, 8'h80);
    wait_idle();
    want(RSP_DATA, 4'd1, 8'ha6, 1'b1);
    want(RSP_MATCH, 4'd1, 8'h00, 1'b0);
    want(RSP_MATCH, 4'd3, 8'h00, 1'b0);
    want(RSP_MATCH, 4'd4, 8'h00, 1'b1);
    check_answers("read then search with MSB masked");
    check_handover("read then search", MACRO_READ, MACRO_SEARCH);

    // Fully masked key matches every valid word
    send(CMD_SEARCH, 4'd0, 8'h00, 8'hff);
    wait_idle();
    for (int w = 0; w < 6; w++)
      want(RSP_MATCH, 4'(w), 8'h00, w == 5);
    check_answers("fully masked key");

    // Miss
    send(CMD_SEARCH, 4'd0, 8'h77, 8'h00);
    wait_idle();
    want(RSP_MISS, 4'd0, 8'h00, 1'b1);
    check_answers("miss");

    // Token compacts word 5 into word 2, then a search follows the compact
    trace.delete();
    send(CMD_TOKEN, 4'd0, 8'h5b, 8'h00);
    send(CMD_SEARCH, 4'd0, 8'hc4, 8'h00);
    send(CMD_READ, 4'd2, 8'h00, 8'h00);
    wait_idle();
    want(RSP_COMPACTED, 4'd2, 8'h00, 1'b1);
    want(RSP_MATCH, 4'd2, 8'h00, 1'b1);
    want(RSP_DATA, 4'd2, 8'hc4, 1'b1);
    check_answers("token compacts, stale word 5 never matches");
    check_handover("compact then search", MACRO_COMPACT, MACRO_SEARCH);
    check_memory("compact");

    // Token on the top word only decrements N
    send(CMD_TOKEN, 4'd0, 8'ha6, 8'h00);
    wait_idle();
    want(RSP_COMPACTED, 4'd1, 8'h00, 1'b1);
    check_answers("token compacts word 4 into word 1");
    trace.delete();
    send(CMD_TOKEN, 4'd0, 8'h26, 8'h00);
    wait_idle();
    want(RSP_COMPACTED, 4'd3, 8'h00, 1'b1);
    check_answers("token on the top word");
    if (trace_ops(MACRO_COMPACT) != 0 || trace_ops(MACRO_WRITE) != 0) begin
      failures++;
      $display("token on the top word wrote the macro");
    end
    check_memory("token on the top word");

    // Token miss pushes at N
    send(CMD_TOKEN, 4'd0, 8'h77, 8'h00);
    send(CMD_READ, 4'd3, 8'h00, 8'h00);
    wait_idle();
    want(RSP_PUSHED, 4'd3, 8'h00, 1'b1);
    want(RSP_DATA, 4'd3, 8'h77, 1'b1);
    check_answers("push on miss");

    // Push when full answers FULL and writes nothing
    send(CMD_WRITE, 4'd15, 8'h0f, 8'h00);
    wait_idle();
    void'(seen.pop_front());
    trace.delete();
    send(CMD_TOKEN, 4'd0, 8'hee, 8'h00);
    wait_idle();
    want(RSP_FULL, 4'd0, 8'h00, 1'b1);
    check_answers("push when full");
    if (trace_ops(MACRO_WRITE) != 0 || trace_ops(MACRO_COMPACT) != 0) begin
      failures++;
      $display("push when full wrote the macro");
    end
    check_memory("push when full");

    // Clear, then stale words never match and a token pushes at 0
    send(CMD_CLEAR, 4'd0, 8'h00, 8'h00);
    send(CMD_SEARCH, 4'd0, 8'h31, 8'h00);
    wait_idle();
    send(CMD_TOKEN, 4'd0, 8'h31, 8'h00);
    wait_idle();
    want(RSP_DONE, 4'd0, 8'h00, 1'b1);
    want(RSP_MISS, 4'd0, 8'h00, 1'b1);
    want(RSP_PUSHED, 4'd0, 8'h00, 1'b1);
    check_answers("clear");

    // Every unknown operation answers ERROR and leaves the macro alone
    for (int w = 0; w < 16; w++)
      saved[w] = macro.memory[w];
    trace.delete();
    send(3'd5, 4'd3, 8'h5a, 8'h00);
    send(3'd6, 4'd15, 8'hff, 8'hff);
    send(3'd7, 4'd9, 8'haa, 8'h55);
    wait_idle();
    want(RSP_ERROR, 4'd3, 8'h00, 1'b1);
    want(RSP_ERROR, 4'd15, 8'h00, 1'b1);
    want(RSP_ERROR, 4'd9, 8'h00, 1'b1);
    check_answers("unknown operations 5, 6 and 7");
    if (trace_ops(MACRO_NOP) != trace.size()) begin
      failures++;
      $display("unknown operations drove the macro");
    end

    // Read-back after the unknown operations
    for (int w = 0; w < 16; w++)
      send(CMD_READ, 4'(w), 8'h00, 8'h00);
    wait_idle();
    for (int w = 0; w < 16; w++)
      want(RSP_DATA, 4'(w), saved[w], 1'b1);
    check_answers("read-back after unknown operations");
    check_memory("unknown operations");

    // Error answers keep their place among the others
    send(CMD_WRITE, 4'd1, 8'h26, 8'h00);
    send(3'd5, 4'd7, 8'h26, 8'h00);
    send(CMD_READ, 4'd1, 8'h00, 8'h00);
    send(3'd6, 4'd2, 8'h00, 8'h00);
    send(CMD_SEARCH, 4'd0, 8'h26, 8'h00);
    send(3'd7, 4'd0, 8'h00, 8'h00);
    wait_idle();
    want(RSP_DONE, 4'd1, 8'h00, 1'b1);
    want(RSP_ERROR, 4'd7, 8'h00, 1'b1);
    want(RSP_DATA, 4'd1, 8'h26, 1'b1);
    want(RSP_ERROR, 4'd2, 8'h00, 1'b1);
    want(RSP_MATCH, 4'd1, 8'h00, 1'b1);
    want(RSP_ERROR, 4'd0, 8'h00, 1'b1);
    check_answers("unknown operations among others");

    // Command while busy waits on cmd_ready
    send(CMD_WRITE, 4'd1, 8'h31, 8'h00);
    send(CMD_WRITE, 4'd2, 8'h31, 8'h00);
    send(CMD_SEARCH, 4'd0, 8'h31, 8'h00);
    cmd_valid <= 1'b1;
    cmd_op    <= CMD_READ;
    cmd_addr  <= 4'd2;
    stalled = 0;
    @(posedge clk);
    while (cmd_ready !== 1'b1) begin
      stalled++;
      @(posedge clk);
    end
    reference_apply(CMD_READ, 4'd2, 8'h00, 8'h00);
    cmd_valid <= 1'b0;
    wait_idle();
    want(RSP_DONE, 4'd1, 8'h00, 1'b1);
    want(RSP_DONE, 4'd2, 8'h00, 1'b1);
    want(RSP_MATCH, 4'd0, 8'h00, 1'b0);
    want(RSP_MATCH, 4'd1, 8'h00, 1'b0);
    want(RSP_MATCH, 4'd2, 8'h00, 1'b1);
    want(RSP_DATA, 4'd2, 8'h31, 1'b1);
    check_answers("command while busy");
    if (stalled != 4) begin
      failures++;
      $display("command while busy: held for %0d cycles, expected 4", stalled);
    end

    // Unknown operation waits until the last match has been reported
    send(CMD_SEARCH, 4'd0, 8'h31, 8'h00);
    cmd_valid <= 1'b1;
    cmd_op    <= 3'd7;
    cmd_addr  <= 4'd4;
    stalled = 0;
    @(posedge clk);
    while (cmd_ready !== 1'b1) begin
      stalled++;
      @(posedge clk);
    end
    reference_apply(3'd7, 4'd4, 8'h00, 8'h00);
    cmd_valid <= 1'b0;
    wait_idle();
    want(RSP_MATCH, 4'd0, 8'h00, 1'b0);
    want(RSP_MATCH, 4'd1, 8'h00, 1'b0);
    want(RSP_MATCH, 4'd2, 8'h00, 1'b1);
    want(RSP_ERROR, 4'd4, 8'h00, 1'b1);
    check_answers("unknown operation during match reports");
    if (stalled != 4) begin
      failures++;
      $display("unknown operation during match reports: held for %0d cycles, expected 4", stalled);
    end
    check_memory("directed");
  endtask

  // RANDOM TRAFFIC
  task automatic random_traffic();
    integer      seed = 32'h5ca1ab1e;
    logic [2:0]  op;
    logic [3:0]  addr;
    logic [7:0]  data, mask;
    int          r;

    for (int i = 0; i < RANDOM_COMMANDS; i++) begin
      r = $unsigned($random(seed)) % 100;
      if (r < 22)      op = CMD_WRITE;
      else if (r < 36) op = CMD_READ;
      else if (r < 56) op = CMD_SEARCH;
      else if (r < 93) op = CMD_TOKEN;
      else if (r < 96) op = CMD_CLEAR;
      else             op = 3'd5 + 3'($unsigned($random(seed)) % 3);

      addr = 4'($unsigned($random(seed)) % 16);
      if (op == CMD_WRITE && ($unsigned($random(seed)) % 4) != 0)
        addr = 4'((ref_count + $unsigned($random(seed)) % 2) % 16);

      data = ($unsigned($random(seed)) % 4 != 0) ? pool[$unsigned($random(seed)) % 8]
                                                  : 8'($random(seed));
      r = $unsigned($random(seed)) % 100;
      if (r < 55)      mask = 8'h00;
      else if (r < 70) mask = 8'h80;
      else if (r < 85) mask = 8'h01 << ($unsigned($random(seed)) % 8);
      else if (r < 95) mask = 8'($random(seed));
      else             mask = 8'hff;

      send(op, addr, data, mask);
      if ($unsigned($random(seed)) % 10 < 3)
        repeat ($unsigned($random(seed)) % 3) @(posedge clk);
    end
    wait_idle();
    check_memory("random traffic");
  endtask

  // SEQUENCE
  initial begin
    cmd_valid = 1'b0;
    cmd_op    = 3'd0;
    cmd_addr  = 4'd0;
    cmd_data  = 8'd0;
    cmd_mask  = 8'd0;
    ref_count = 0;
    pool = '{8'h00, 8'hff, 8'h5a, 8'ha5, 8'h31, 8'h26, 8'ha6, 8'h0f};
    for (int w = 0; w < 16; w++)
      ref_memory[w] = 8'd0;

    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    @(posedge clk);

    directed();
    seen.delete();
    random_traffic();

    $display("coverage: match %0d multi %0d miss %0d compact %0d top %0d push %0d full %0d error %0d",
             covered_match, covered_multi, covered_miss, covered_compact, covered_top,
             covered_push, covered_full, covered_error);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5ms;
    $display("watchdog: bench did not finish");
    $display("failures = %0d", failures + 1 + expected.size());
    $finish;
  end

endmodule
