// Command and response codes of the sukmatch controller.
package sukmatch_pkg;

  // COMMANDS
  localparam logic [2:0] CMD_WRITE = 3'd0;
  localparam logic [2:0] CMD_READ = 3'd1;
  localparam logic [2:0] CMD_SEARCH = 3'd2;
  localparam logic [2:0] CMD_TOKEN = 3'd3;
  localparam logic [2:0] CMD_CLEAR = 3'd4;

  // RESPONSES
  localparam logic [2:0] RSP_DATA = 3'd0;
  localparam logic [2:0] RSP_MATCH = 3'd1;
  localparam logic [2:0] RSP_MISS = 3'd2;
  localparam logic [2:0] RSP_PUSHED = 3'd3;
  localparam logic [2:0] RSP_COMPACTED = 3'd4;
  localparam logic [2:0] RSP_FULL = 3'd5;
  localparam logic [2:0] RSP_DONE = 3'd6;
  localparam logic [2:0] RSP_ERROR = 3'd7;  // answer to cmd_op 5, 6 or 7

endpackage
