// ============================================================================
// preset_bank.sv
// Double-buffered tap presets and the 24 mA rule
// ============================================================================

module preset_bank (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             shadow_write,
  input  logic [3:0]       preset_slot,
  input  logic [5:0]       write_value,
  input  logic             commit,
  input  logic             clear_error,
  input  logic             preset_sel,
  input  logic             taps_on,
  output logic [11:0]      shadow_sign,
  output logic [59:0]      shadow_mag,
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

  // Tap full scales in mA times codes; a code of 31 is full scale, so the
  // sum may reach 24 mA x 31
  localparam logic [10:0] CURRENT_LIMIT = 11'd744;

  function automatic logic within_budget(input logic [29:0] magnitude);
    logic [10:0] pre;
    logic [10:0] main;
    logic [10:0] post1;
    logic [10:0] later;
    pre   = {6'd0, magnitude[4:0]};
    main  = {6'd0, magnitude[9:5]};
    post1 = {6'd0, magnitude[14:10]};
    later = {6'd0, magnitude[19:15]} + {6'd0, magnitude[24:20]} + {6'd0, magnitude[29:25]};
    return 11'd20 * main + 11'd6 * pre + 11'd12 * post1 + 11'd6 * later <= CURRENT_LIMIT;
  endfunction

  // Preset p holds tap k in sign bit 6p + k and magnitude bits 30p + 5k up
  logic [11:0] active_sign;
  logic [59:0] active_mag;
  logic [1:0]  legal;
  logic [35:0] selected;

  assign legal[0]      = within_budget(shadow_mag[29:0]);
  assign legal[1]      = within_budget(shadow_mag[59:30]);
  assign selected      = preset_sel ? {active_sign[11:6], active_mag[59:30]}
                                    : {active_sign[5:0],  active_mag[29:0]};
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
        shadow_sign[preset_slot]       <= write_value[5];
        shadow_mag[5*preset_slot +: 5] <= write_value[4:0];
      end

      if (clear_error) preset_error <= 1'b0;

      // An illegal preset is refused and the previous one stays active
      if (commit) begin
        if (legal[0]) begin
          active_sign[5:0]  <= shadow_sign[5:0];
          active_mag[29:0]  <= shadow_mag[29:0];
        end
        if (legal[1]) begin
          active_sign[11:6] <= shadow_sign[11:6];
          active_mag[59:30] <= shadow_mag[59:30];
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
