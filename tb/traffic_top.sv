// Controller and real-number CARM macro model with the command and response ports on top.
`timescale 1ns/1ps

module traffic_top (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       cmd_valid,
  output logic       cmd_ready,
  input  logic [2:0] cmd_op,
  input  logic [3:0] cmd_addr,
  input  logic [7:0] cmd_data,
  input  logic [7:0] cmd_mask,

  output logic       rsp_valid,
  output logic [2:0] rsp_kind,
  output logic [3:0] rsp_addr,
  output logic [7:0] rsp_data,
  output logic       rsp_last,
  output logic [4:0] count
);

  logic        op_rd, op_wr, op_sr, op_cp, rst_b;
  logic [3:0]  a;
  logic [15:0] xsel;
  logic [7:0]  d, m, q;
  logic [15:0] match;

  sukmatch_ctrl ctrl (.*);

  // The model's parameters come from the model bench at one corner, through an
  // include that the runner writes; an empty one keeps the model's defaults.
  carm_macro_model #(
`include "model_parameters.svh"
  ) macro (.clk, .rst_b, .op_rd, .op_wr, .op_sr, .op_cp, .a, .xsel, .d, .m, .q, .match);

endmodule
