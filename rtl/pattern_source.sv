// ============================================================================
// pattern_source.sv
// Line word: mission word, PRBS7, 1100 or 1010
// ============================================================================

module pattern_source (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [63:0] word,
  input  logic [1:0]  pattern,
  input  logic        ctrl_pattern_en,
  output logic [63:0] line_word
);

  // --------------------------------------------------------------------------
  // Patterns, bit 0 first on the line
  // --------------------------------------------------------------------------

  localparam logic [1:0]  MISSION     = 2'd0;
  localparam logic [1:0]  PRBS7       = 2'd1;
  localparam logic [1:0]  PAIRS       = 2'd2;
  localparam logic [63:0] PAIRS_WORD  = {16{4'b0011}};
  localparam logic [63:0] TOGGLE_WORD = {16{4'b0101}};
  localparam logic [6:0]  PRBS_SEED   = 7'h7f;

  // --------------------------------------------------------------------------
  // PRBS7, x^7 + x^6 + 1, 64 bits a clock
  // --------------------------------------------------------------------------

  // Each new bit is state bit 6 XOR state bit 5, shifted in at bit 0 and sent
  function automatic logic [70:0] prbs_advance(input logic [6:0] seed);
    logic [6:0]  state;
    logic [63:0] bits;
    state = seed;
    for (int i = 0; i < 64; i++) begin
      bits[i] = state[6] ^ state[5];
      state   = {state[5:0], bits[i]};
    end
    return {state, bits};
  endfunction

  logic [6:0]  prbs_state;
  logic [6:0]  prbs_next;
  logic [63:0] prbs_word;

  assign {prbs_next, prbs_word} = prbs_advance(prbs_state);

  // --------------------------------------------------------------------------
  // Line word register
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prbs_state <= PRBS_SEED;
      line_word  <= '0;
    end else begin
      prbs_state <= prbs_next;
      if (!ctrl_pattern_en)
        line_word <= PAIRS_WORD;
      else
        case (pattern)
          MISSION: line_word <= word;
          PRBS7:   line_word <= prbs_word;
          PAIRS:   line_word <= PAIRS_WORD;
          default: line_word <= TOGGLE_WORD;
        endcase
    end
  end

endmodule
