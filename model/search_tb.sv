// Drives the macro model through the cycles of a macro bench and times each MATCH fall and read split.
`timescale 1ns/1ps

module search_tb;

  localparam real T0    = 1.0;     // ns, as the macro benches
  localparam real TCLK  = 10.0;
  localparam real TIN   = 0.3;     // input change after the rising edge

  logic        clk = 1'b0;
  logic        op_rd = 0, op_wr = 0, op_sr = 0, op_cp = 0;
  logic        rst_b = 1'b1;
  logic [3:0]  a = '0;
  logic [15:0] xsel = '0;
  logic [7:0]  d = '0, m = '0;
  logic [7:0]  q;
  logic [15:0] match;

  carm_macro_model #(
`include "model_parameters.svh"
  ) macro (.*);

  // CLOCK
  // High from the start, as in the macro benches. It rises 1 ps in, so that
  // the first cycle opens with a rising edge.
  initial begin
    #0.001 clk = 1'b1;
    #(T0 + TCLK / 2 - 0.001);
    forever begin
      clk = 1'b0;
      #(TCLK / 2);
      clk = 1'b1;
      #(TCLK / 2);
    end
  end

  // MATCH FALL AND SPLIT TIMES
  int  cycle = -1;
  real fall_edge;

  always @(negedge clk) begin
    cycle++;
    fall_edge = $realtime;
  end

  for (genvar w = 0; w < 16; w++) begin : timing
    always @(negedge match[w])
      if (clk === 1'b0)
        $display("fall %0d %0d %.4f", cycle, w, $realtime - fall_edge);
  end

  always @(posedge macro.split_sensed)
    if (clk === 1'b0)
      $display("split %0d %.4f", cycle, $realtime - fall_edge);

  // CYCLES
  // One line of the vector file a cycle: op_rd op_wr op_sr op_cp a xsel d m, in hex.
  initial begin
    int          file, count, k;
    logic [3:0]  ops;
    logic [3:0]  address;
    logic [15:0] select;
    logic [7:0]  key, mask, word;
    string       path;

    if (!$value$plusargs("vectors=%s", path)) begin
      $display("error no +vectors file");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error cannot open %s", path);
      $finish;
    end
    // after the model's own power-up contents
    #0.1;
    for (int w = 0; w < 16; w++) begin
      count = $fscanf(file, "%h", word);
      if (count != 1) begin
        $display("error word %0d missing", w);
        $finish;
      end
      macro.memory[w] = word;
    end

    k = 0;
    while ($fscanf(file, "%h %h %h %h %h", ops, address, select, key, mask) == 5) begin
      #(T0 + k * TCLK + TIN - $realtime);
      {op_rd, op_wr, op_sr, op_cp} = ops;
      a    = address;
      xsel = select;
      d    = key;
      m    = mask;
      k++;
    end
    #(T0 + k * TCLK + TIN - $realtime);
    {op_rd, op_wr, op_sr, op_cp} = 4'b0000;
    xsel = '0;
    #(TCLK);
    $display("done %0d", k);
    $finish;
  end

endmodule
