// Real-number model of the carm_macro CARM: match lines, bit-line split and delayed write.
`timescale 1ns/1ps

module carm_macro_model #(
  // SUPPLY
  parameter real vdd              = 1.8,       // V

  // SEARCH PATH
  parameter real t_search_enable  = 0.20e-9,   // CLK fall to SEN at the line drivers, s
  parameter real t_search_line    = 0.16e-9,   // SEN to the search line at 50%, s
  parameter real t_stack_on       = 0.03e-9,   // latest line at 50% to the match line v_onset below its peak, s
  parameter real v_kick_release   = 0.04,      // rise of the match line from its precharge release, up to its peak, V
  parameter real v_kick_lines     = 0.03,      // further rise from eight rising search lines, up to the peak, V
  parameter real v_onset          = 0.02,      // fall below its peak that marks the stack onset, V
  parameter real c_match_line     = 20e-15,    // match line with its cells and sense input, F
  parameter real i_stack          = 70e-6,     // one mismatched XOR stack, saturated, A
  parameter real v_stack_sat      = 0.25,      // match-line level below which the stack current falls linearly, V
  parameter real v_trip           = 0.85,      // match-line level where the open flag switches, V
  parameter real t_flag           = 0.15e-9,   // match line at v_trip to MATCH at 50%, s
  parameter real t_flag_open      = 2.6e-9,    // CLK rise to MATCH high in the precharge of a search, s
  parameter real t_step           = 5e-12,     // match-line integration step, s

  // READ PATH AND DELAYED WRITE
  parameter real t_word_line      = 0.45e-9,   // CLK fall to WL at 50%, s
  parameter real i_cell           = 30e-6,     // cell read current through access and pull-down, A
  parameter real c_bit_line       = 40e-15,    // bit line with its cells, drivers and sense input, F
  parameter real v_sense          = 0.1,       // split that the sense stage resolves over mismatch, V
  parameter real t_strobe         = 1.1e-9,    // CLK fall to STROBE (D1), s
  parameter real t_sense          = 0.25e-9,   // STROBE to Q at 50%, s
  parameter real t_delayed_write  = 1.6e-9     // CLK fall to DW (D2), s
) (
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

  localparam real NS = 1e9;                  // model seconds to the `timescale unit

  logic [7:0] memory [16];
  real        v_match_line [16];             // V
  logic       split_sensed;                  // a read's bit-line split has reached v_sense

  initial begin
    for (int w = 0; w < 16; w++) begin
      memory[w]       = 8'd0;
      v_match_line[w] = 0.0;
    end
    q            = 8'd0;
    match        = 16'd0;
    split_sensed = 1'b0;
  end

  // MATCH-LINE EQUATIONS
  // One stack sinks i_stack in saturation and i_stack * v / v_stack_sat below
  // it; a line with n mismatched bits sinks n times that into c_match_line.
  function automatic real stack_current(input real v);
    if (v <= 0.0)
      return 0.0;
    return (v >= v_stack_sat) ? i_stack : i_stack * v / v_stack_sat;
  endfunction

  // Icarus sizes an expression inside $countones to the int context, so the
  // unmasked difference is formed in its own byte first.
  function automatic int mismatches(input logic [7:0] word, input logic [7:0] key, input logic [7:0] mask);
    logic [7:0] differ;
    differ = (word ^ key) & ~mask;
    return $countones(differ);
  endfunction

  // PRECHARGE
  // A search's P precharges every match line and opens the flag latches on
  // them. OP_SR arrives after the rising edge through the open input latch,
  // so it is looked at when the flags open.
  always @(posedge clk) begin
    #(t_flag_open * NS);
    if (op_sr === 1'b1 && rst_b === 1'b1 && clk === 1'b1) begin
      for (int w = 0; w < 16; w++)
        v_match_line[w] = vdd;
      match = 16'hffff;
    end
  end

  // EVALUATION
  // Inputs are taken at the clock fall, where the macro's input latches close.
  // Masked bits ground both lines, so only unmasked mismatches draw current.
  // A held RST_B clears the op latches, so the cycle is a NOP.
  always @(negedge clk) begin
    if (rst_b !== 1'b1) ;
    else case ({op_rd, op_wr, op_sr, op_cp})
      4'b0000: ;
      4'b1000: read_word(a);
      4'b0100: memory[a] <= #(t_word_line * NS) d;
      4'b0010: search(d, m);
      4'b0001: compact(a, xsel);
      default: begin
        q     <= 8'bx;
        match <= 16'bx;
      end
    endcase
  end

  task automatic search(input logic [7:0] key, input logic [7:0] mask);
    int   misses [16];
    bit   tripped [16];
    bit   falling;
    real  peak;                              // V

    for (int w = 0; w < 16; w++) begin
      misses[w]  = mismatches(memory[w], key, mask);
      tripped[w] = 1'b0;
    end

    // search lines reach the stacks
    #((t_search_enable + t_search_line + t_stack_on) * NS);

    // The precharge release and the rising search lines kick the line above
    // VDD before its stacks take over, so a missing line starts from its
    // measured level at the onset, v_onset below that peak, and not from VDD.
    // Masked columns keep both lines grounded, so only the unmasked share of
    // the search-line kick applies.
    peak = vdd + v_kick_release + v_kick_lines * (8 - $countones(mask)) / 8.0;
    for (int w = 0; w < 16; w++)
      v_match_line[w] = (misses[w] == 0) ? peak : peak - v_onset;

    // Integrate dV/dt = -n i(V) / C until every missing line has tripped
    // or the clock has risen.
    do begin
      #(t_step * NS);
      falling = 1'b0;
      for (int w = 0; w < 16; w++) begin
        if (misses[w] == 0)
          continue;
        v_match_line[w] -= misses[w] * stack_current(v_match_line[w]) * t_step / c_match_line;
        if (!tripped[w] && v_match_line[w] < v_trip) begin
          tripped[w] = 1'b1;
          match[w] <= #(t_flag * NS) 1'b0;
        end
        falling |= !tripped[w];
      end
    end while (falling && clk === 1'b0);
  endtask

  // READ, COMPACT
  // The split grows at i_cell over c_bit_line from the word-line edge and is
  // latched at D1. A split short of v_sense reads as unknown, and so does any
  // word that the delayed write copies from it at D2.
  function automatic real split_time();
    return t_word_line + v_sense * c_bit_line / i_cell;
  endfunction

  function automatic logic [7:0] sensed(input logic [7:0] word);
    return (split_time() <= t_strobe) ? word : 8'bx;
  endfunction

  task automatic mark_split();
    split_sensed = 1'b0;
    split_sensed <= #(split_time() * NS) 1'b1;
  endtask

  task automatic read_word(input logic [3:0] address);
    mark_split();
    q <= #((t_strobe + t_sense) * NS) sensed(memory[address]);
  endtask

  task automatic compact(input logic [3:0] source, input logic [15:0] targets);
    logic [7:0] value;

    mark_split();
    value = sensed(memory[source]);
    q <= #((t_strobe + t_sense) * NS) value;
    for (int w = 0; w < 16; w++)
      if (targets[w])
        memory[w] <= #(t_delayed_write * NS) value;
  endtask

endmodule
