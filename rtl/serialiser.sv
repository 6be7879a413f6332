// ============================================================================
// serialiser.sv
// 64:32 serialiser from clk to clk312
// ============================================================================

module serialiser (
  input  logic        clk,
  input  logic        clk312,
  input  logic        rst_n,
  input  logic        rst312_n,
  input  logic [63:0] line_word,
  output logic [31:0] d32
);

  logic word_phase;
  logic seen_phase;

  // Word phase, toggles with every new word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) word_phase <= 1'b0;
    else        word_phase <= ~word_phase;
  end

  // clk and clk312 are related clocks, so line_word and word_phase are read
  // without a synchroniser and the crossing is timed at half a clk period.
  // The edge after a new word sees word_phase differ from its last sample and
  // sends the low half; the edge that coincides with the next clk edge still
  // sees the old word and sends the high half.
  always_ff @(posedge clk312 or negedge rst312_n) begin
    if (!rst312_n) begin
      seen_phase <= 1'b0;
      d32        <= '0;
    end else begin
      seen_phase <= word_phase;
      d32        <= (word_phase != seen_phase) ? line_word[31:0] : line_word[63:32];
    end
  end

endmodule
