// ============================================================================
// preset_bank.sv
// Double-buffered tap presets and the 24 mA rule
// ============================================================================

module preset_bank (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             shadow_write,
  input  logic             write_preset,
  input  logic [2:0]       write_tap,
  input  logic [5:0]       write_value,
  input  logic             commit,
  input  logic             clear_error,
  input  logic             preset_sel,
  input  logic             taps_on,
  output logic [1:0][5:0]  shadow_sign,
  output logic [1:0][29:0] shadow_mag,
  output logic [5:0]       tap_sign,
  output logic [29:0]      tap_mag,
  output logic             preset_error,
  output logic             preset_change
);

  // --------------------------------------------------------------------------
  // Reset presets, taps pre, main, post1 .. post4 from bit 0 up
  // --------------------------------------------------------------------------

  localparam logic [5:0]  SHORT_SIGN = 6'b111101;
  localparam logic [29:0] SHORT_MAG  = {5'd1, 5'd1, 5'd2, 5'd6, 5'd31, 5'd2};
  localparam logic [5:0]  LONG_SIGN  = 6'b110101;
  localparam logic [29:0] LONG_MAG   = {5'd2, 5'd1, 5'd0, 5'd16, 5'd23, 5'd11};

  // --------------------------------------------------------------------------
  // 24 mA rule
  // --------------------------------------------------------------------------

  // Full scale of each tap in mA; a code of 31 is full scale, so the sum of
  // full scale times code may reach 24 mA x 31
  localparam logic [5:0][10:0] FULL_SCALE    = {11'd6, 11'd6, 11'd6, 11'd12, 11'd20, 11'd6};
  localparam logic [10:0]      CURRENT_LIMIT = 11'd744;

  function automatic logic within_budget(input logic [29:0] magnitude);
    logic [10:0] sum;
    sum = '0;
    for (int k = 0; k < 6; k++)
      sum = sum + FULL_SCALE[k] * {6'd0, magnitude[5*k +: 5]};
    return sum <= CURRENT_LIMIT;
  endfunction

  logic [1:0][5:0]  active_sign;
  logic [1:0][29:0] active_mag;
  logic [1:0]       legal;
  logic [35:0]      selected;

  assign legal[0]      = within_budget(shadow_mag[0]);
  assign legal[1]      = within_budget(shadow_mag[1]);
  assign selected      = {active_sign[preset_sel], active_mag[preset_sel]};
  assign preset_change = taps_on && selected != {tap_sign, tap_mag};

  // --------------------------------------------------------------------------
  // Shadow and active presets
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shadow_sign  <= {LONG_SIGN, SHORT_SIGN};
      shadow_mag   <= {LONG_MAG, SHORT_MAG};
      active_sign  <= {LONG_SIGN, SHORT_SIGN};
      active_mag   <= {LONG_MAG, SHORT_MAG};
      preset_error <= 1'b0;
    end else begin
      if (shadow_write) begin
        shadow_sign[write_preset][write_tap]         <= write_value[5];
        shadow_mag[write_preset][5*write_tap +: 5]   <= write_value[4:0];
      end

      if (clear_error) preset_error <= 1'b0;

      // An illegal preset is refused and the previous one stays active
      if (commit) begin
        for (int p = 0; p < 2; p++)
          if (legal[p]) begin
            active_sign[p] <= shadow_sign[p];
            active_mag[p]  <= shadow_mag[p];
          end
        if (legal != 2'b11) preset_error <= 1'b1;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Tap register, every tap bit in one clock
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)       {tap_sign, tap_mag} <= '0;
    else if (taps_on) {tap_sign, tap_mag} <= selected;
  end

endmodule
