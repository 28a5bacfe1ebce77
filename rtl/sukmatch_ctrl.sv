// Controller of the carm_macro content-addressable and reentrant memory.
module sukmatch_ctrl (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        cmd_valid,
  output logic        cmd_ready,
  input  logic [2:0]  cmd_op,
  input  logic [3:0]  cmd_addr,
  input  logic [7:0]  cmd_data,
  input  logic [7:0]  cmd_mask,

  output logic        rsp_valid,
  output logic [2:0]  rsp_kind,
  output logic [3:0]  rsp_addr,
  output logic [7:0]  rsp_data,
  output logic        rsp_last,
  output logic [4:0]  count,

  output logic        op_rd,
  output logic        op_wr,
  output logic        op_sr,
  output logic        op_cp,
  output logic [3:0]  a,
  output logic [15:0] xsel,
  output logic [7:0]  d,
  output logic [7:0]  m,
  output logic        rst_b,
  input  logic [7:0]  q,
  input  logic [15:0] match
);

  import sukmatch_pkg::*;

  // Work carried along with an operation while the macro answers
  localparam logic [2:0] STAGE_NONE   = 3'd0;
  localparam logic [2:0] STAGE_DATA   = 3'd1;
  localparam logic [2:0] STAGE_DONE   = 3'd2;
  localparam logic [2:0] STAGE_SEARCH = 3'd3;
  localparam logic [2:0] STAGE_TOKEN  = 3'd4;
  localparam logic [2:0] STAGE_ERROR  = 3'd5;

  logic [2:0]  issued_stage;   // operation launched at the last edge
  logic [3:0]  issued_addr;
  logic [2:0]  sensed_stage;   // operation whose result sits in the input flops
  logic [3:0]  sensed_addr;
  logic [7:0]  q_sensed;
  logic [15:0] match_sensed;
  logic [15:0] pending;        // matches still to report

  // VALID WORDS AND PRIORITY
  logic [15:0] valid_words;
  logic [15:0] hits;
  logic [15:0] report_set;
  logic [15:0] report_rest;
  logic [3:0]  report_index;
  logic [3:0]  top_word;

  always_comb begin
    for (int i = 0; i < 16; i++)
      valid_words[i] = (5'(i) < count);
  end

  assign hits        = match_sensed & valid_words;
  assign report_set  = (pending != 16'd0) ? pending : hits;
  assign report_rest = report_set & (report_set - 16'd1);
  assign top_word    = 4'(count - 5'd1);

  always_comb begin
    report_index = 4'd0;
    for (int i = 15; i >= 0; i--)
      if (report_set[i])
        report_index = 4'(i);
  end

  // HANDSHAKE
  // A search or token holds off new commands until its last answer, so that
  // no write or compact can slip in between the search and its masking by N.
  logic search_in_flight;

  assign search_in_flight = (issued_stage == STAGE_SEARCH) || (issued_stage == STAGE_TOKEN) ||
                            (sensed_stage == STAGE_SEARCH) || (sensed_stage == STAGE_TOKEN);
  assign cmd_ready = !search_in_flight && (pending == 16'd0);

  // MACRO RESET
  // The macro's op latches are cleared by RST_B whether or not its clock runs, so
  // the system reset passes straight through rather than through a flop.
  assign rst_b = rst_n;

  // MACRO CAPTURE
  // Q and MATCH settle late in the low phase, so they land straight in a flop
  // with no reset gating ahead of it. Nothing reads these flops before an
  // operation has loaded them, so they never carry an unknown to an output.
  always_ff @(posedge clk) begin
    q_sensed     <= q;
    match_sensed <= match;
  end

  // SEQUENCER
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      count        <= 5'd0;
      issued_stage <= STAGE_NONE;
      issued_addr  <= 4'd0;
      sensed_stage <= STAGE_NONE;
      sensed_addr  <= 4'd0;
      pending      <= 16'd0;
      op_rd        <= 1'b0;
      op_wr        <= 1'b0;
      op_sr        <= 1'b0;
      op_cp        <= 1'b0;
      a            <= 4'd0;
      xsel         <= 16'd0;
      d            <= 8'd0;
      m            <= 8'd0;
      rsp_valid    <= 1'b0;
      rsp_kind     <= RSP_DATA;
      rsp_addr     <= 4'd0;
      rsp_data     <= 8'd0;
      rsp_last     <= 1'b0;
    end else begin
      op_rd        <= 1'b0;
      op_wr        <= 1'b0;
      op_sr        <= 1'b0;
      op_cp        <= 1'b0;
      xsel         <= 16'd0;
      issued_stage <= STAGE_NONE;
      sensed_stage <= issued_stage;
      sensed_addr  <= issued_addr;
      rsp_valid    <= 1'b0;

      // COMMAND ACCEPT
      if (cmd_valid && cmd_ready) begin
        issued_addr <= cmd_addr;
        case (cmd_op)
          CMD_WRITE: begin
            op_wr        <= 1'b1;
            a            <= cmd_addr;
            d            <= cmd_data;
            issued_stage <= STAGE_DONE;
            if ({1'b0, cmd_addr} >= count)
              count <= {1'b0, cmd_addr} + 5'd1;
          end
          CMD_READ: begin
            op_rd        <= 1'b1;
            a            <= cmd_addr;
            issued_stage <= STAGE_DATA;
          end
          CMD_SEARCH: begin
            op_sr        <= 1'b1;
            d            <= cmd_data;
            m            <= cmd_mask;
            issued_stage <= STAGE_SEARCH;
          end
          CMD_TOKEN: begin
            op_sr        <= 1'b1;
            d            <= cmd_data;
            m            <= cmd_mask;
            issued_stage <= STAGE_TOKEN;
          end
          CMD_CLEAR: begin
            count        <= 5'd0;
            issued_stage <= STAGE_DONE;
          end
          default: issued_stage <= STAGE_ERROR;
        endcase
      end

      // RESPONSE
      if (pending != 16'd0) begin
        rsp_valid <= 1'b1;
        rsp_kind  <= RSP_MATCH;
        rsp_addr  <= report_index;
        rsp_data  <= 8'd0;
        rsp_last  <= (report_rest == 16'd0);
        pending   <= report_rest;
      end else begin
        case (sensed_stage)
          STAGE_DATA: begin
            rsp_valid <= 1'b1;
            rsp_kind  <= RSP_DATA;
            rsp_addr  <= sensed_addr;
            rsp_data  <= q_sensed;
            rsp_last  <= 1'b1;
          end
          STAGE_DONE: begin
            rsp_valid <= 1'b1;
            rsp_kind  <= RSP_DONE;
            rsp_addr  <= sensed_addr;
            rsp_data  <= 8'd0;
            rsp_last  <= 1'b1;
          end
          STAGE_ERROR: begin
            rsp_valid <= 1'b1;
            rsp_kind  <= RSP_ERROR;
            rsp_addr  <= sensed_addr;
            rsp_data  <= 8'd0;
            rsp_last  <= 1'b1;
          end
          STAGE_SEARCH: begin
            rsp_valid <= 1'b1;
            rsp_data  <= 8'd0;
            if (hits == 16'd0) begin
              rsp_kind <= RSP_MISS;
              rsp_addr <= 4'd0;
              rsp_last <= 1'b1;
            end else begin
              rsp_kind <= RSP_MATCH;
              rsp_addr <= report_index;
              rsp_last <= (report_rest == 16'd0);
              pending  <= report_rest;
            end
          end
          STAGE_TOKEN: begin
            rsp_valid <= 1'b1;
            rsp_data  <= 8'd0;
            rsp_last  <= 1'b1;
            if (hits != 16'd0) begin
              rsp_kind <= RSP_COMPACTED;
              rsp_addr <= report_index;
              count    <= count - 5'd1;
              if (report_index != top_word) begin
                op_cp              <= 1'b1;
                a                  <= top_word;
                xsel[report_index] <= 1'b1;
              end
            end else if (count != 5'd16) begin
              // The key is still on d, since no command was accepted since the search.
              rsp_kind <= RSP_PUSHED;
              rsp_addr <= count[3:0];
              op_wr    <= 1'b1;
              a        <= count[3:0];
              count    <= count + 5'd1;
            end else begin
              rsp_kind <= RSP_FULL;
              rsp_addr <= 4'd0;
            end
          end
          default: ;
        endcase
      end
    end
  end

endmodule
