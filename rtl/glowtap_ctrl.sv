// ============================================================================
// glowtap_ctrl.sv
// Control logic top of the glowtap transmit slice
// ============================================================================

module glowtap_ctrl #(
  // 5 bits at 1.5 to 2 ps a code span 46 to 62 ps, against the 25 ps that
  // the spread of the locked and crossed corners needs
  parameter int CHAIN_WIDTH = 5
) (
  input  logic                   clk,
  input  logic                   clk312,
  input  logic                   rst_n,
  input  logic                   psel,
  input  logic                   penable,
  input  logic                   pwrite,
  input  logic [7:0]             paddr,
  input  logic [31:0]            pwdata,
  output logic [31:0]            prdata,
  output logic                   pready,
  output logic                   pslverr,
  input  logic [63:0]            word,
  output logic [31:0]            d32,
  output logic [5:0]             tap_sign,
  output logic [29:0]            tap_mag,
  output logic [6:0]             dcc_code,
  output logic [CHAIN_WIDTH-1:0] chain_code,
  output logic [5:0]             ofs_code,
  output logic [1:0]             sense_en,
  output logic                   sense_sel,
  output logic                   chop,
  output logic                   sa_clk,
  input  logic                   duty_cmp,
  input  logic                   ofs_cmp,
  input  logic                   cmp_vld,
  input  logic                   bias_ok,
  output logic                   ready,
  output logic [3:0]             error_code
);

  // --------------------------------------------------------------------------
  // Resets and synchronisers
  // --------------------------------------------------------------------------

  logic rst_clk_n;
  logic rst_312_n;
  logic duty_cmp_sync;
  logic ofs_cmp_sync;
  logic cmp_vld_sync;
  logic bias_ok_sync;

  reset_sync u_reset_clk    (.clk(clk),    .rst_n(rst_n), .rst_sync_n(rst_clk_n));
  reset_sync u_reset_clk312 (.clk(clk312), .rst_n(rst_n), .rst_sync_n(rst_312_n));

  sync2 u_sync_duty_cmp (.clk(clk), .rst_n(rst_clk_n), .in(duty_cmp), .out(duty_cmp_sync));
  sync2 u_sync_ofs_cmp  (.clk(clk), .rst_n(rst_clk_n), .in(ofs_cmp),  .out(ofs_cmp_sync));
  sync2 u_sync_cmp_vld  (.clk(clk), .rst_n(rst_clk_n), .in(cmp_vld),  .out(cmp_vld_sync));
  sync2 u_sync_bias_ok  (.clk(clk), .rst_n(rst_clk_n), .in(bias_ok),  .out(bias_ok_sync));

  // --------------------------------------------------------------------------
  // Registers and presets
  // --------------------------------------------------------------------------

  logic                   start;
  logic                   commit;
  logic                   clear_error;
  logic                   preset_sel;
  logic [1:0]             pattern;
  logic                   bypass;
  logic [6:0]             dcc_manual;
  logic [CHAIN_WIDTH-1:0] chain_manual;
  logic [5:0]             ofs_manual;
  logic                   shadow_write;
  logic [3:0]             preset_slot;
  logic [5:0]             write_value;
  logic [11:0]            shadow_sign;
  logic [59:0]            shadow_mag;
  logic                   preset_error;
  logic                   preset_change;
  logic                   taps_on;
  logic [3:0]             state;
  logic                   duty_at_limit;
  logic                   chain_at_limit;
  logic                   ofs_at_limit;

  assign pready = 1'b1;

  apb_regs #(.CHAIN_WIDTH(CHAIN_WIDTH)) u_regs (
    .clk            (clk),
    .rst_n          (rst_clk_n),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .pslverr        (pslverr),
    .state          (state),
    .ready          (ready),
    .error_code     (error_code),
    .preset_error   (preset_error),
    .duty_at_limit  (duty_at_limit),
    .chain_at_limit (chain_at_limit),
    .ofs_at_limit   (ofs_at_limit),
    .dcc_code       (dcc_code),
    .chain_code     (chain_code),
    .ofs_code       (ofs_code),
    .shadow_sign    (shadow_sign),
    .shadow_mag     (shadow_mag),
    .start          (start),
    .commit         (commit),
    .clear_error    (clear_error),
    .preset_sel     (preset_sel),
    .pattern        (pattern),
    .bypass         (bypass),
    .dcc_manual     (dcc_manual),
    .chain_manual   (chain_manual),
    .ofs_manual     (ofs_manual),
    .shadow_write   (shadow_write),
    .preset_slot    (preset_slot),
    .write_value    (write_value)
  );

  preset_bank u_presets (
    .clk           (clk),
    .rst_n         (rst_clk_n),
    .shadow_write  (shadow_write),
    .preset_slot   (preset_slot),
    .write_value   (write_value),
    .commit        (commit),
    .clear_error   (clear_error),
    .preset_sel    (preset_sel),
    .taps_on       (taps_on),
    .shadow_sign   (shadow_sign),
    .shadow_mag    (shadow_mag),
    .tap_sign      (tap_sign),
    .tap_mag       (tap_mag),
    .preset_error  (preset_error),
    .preset_change (preset_change)
  );

  // --------------------------------------------------------------------------
  // Sequencer and trim loops
  // --------------------------------------------------------------------------

  logic duty_run;
  logic duty_abort;
  logic duty_busy;
  logic duty_done;
  logic duty_fault;
  logic duty_chop;
  logic duty_sa_clk;
  logic chain_run;
  logic chain_abort;
  logic chain_busy;
  logic chain_done;
  logic chain_fault;
  logic chain_chop;
  logic chain_sa_clk;
  logic ofs_run;
  logic ofs_abort;
  logic ofs_busy;
  logic ofs_done;
  logic ofs_fault;
  logic ofs_chop;
  logic ofs_sa_clk;
  logic ctrl_pattern_en;
  logic unused_busy;

  bringup_sequencer u_sequencer (
    .clk             (clk),
    .rst_n           (rst_clk_n),
    .start           (start),
    .clear_error     (clear_error),
    .bypass          (bypass),
    .preset_change   (preset_change),
    .bias_ok         (bias_ok_sync),
    .duty_done       (duty_done),
    .duty_fault      (duty_fault),
    .chain_done      (chain_done),
    .chain_fault     (chain_fault),
    .ofs_done        (ofs_done),
    .ofs_fault       (ofs_fault),
    .duty_run        (duty_run),
    .duty_abort      (duty_abort),
    .chain_run       (chain_run),
    .chain_abort     (chain_abort),
    .ofs_run         (ofs_run),
    .ofs_abort       (ofs_abort),
    .taps_on         (taps_on),
    .sense_en        (sense_en),
    .sense_sel       (sense_sel),
    .ctrl_pattern_en (ctrl_pattern_en),
    .ready           (ready),
    .state           (state),
    .error_code      (error_code)
  );

  trim_loop #(.WIDTH(7)) u_duty_loop (
    .clk       (clk),
    .rst_n     (rst_clk_n),
    .run       (duty_run),
    .abort     (duty_abort),
    .load      (bypass),
    .load_code (dcc_manual),
    .decision  (duty_cmp_sync),
    .valid     (cmp_vld_sync),
    .code      (dcc_code),
    .chop      (duty_chop),
    .sa_clk    (duty_sa_clk),
    .busy      (duty_busy),
    .done      (duty_done),
    .fault     (duty_fault),
    .at_limit  (duty_at_limit)
  );

  // The chain detector shares the duty sense path and its decision
  trim_loop #(.WIDTH(CHAIN_WIDTH)) u_chain_loop (
    .clk       (clk),
    .rst_n     (rst_clk_n),
    .run       (chain_run),
    .abort     (chain_abort),
    .load      (bypass),
    .load_code (chain_manual),
    .decision  (duty_cmp_sync),
    .valid     (cmp_vld_sync),
    .code      (chain_code),
    .chop      (chain_chop),
    .sa_clk    (chain_sa_clk),
    .busy      (chain_busy),
    .done      (chain_done),
    .fault     (chain_fault),
    .at_limit  (chain_at_limit)
  );

  trim_loop #(.WIDTH(6)) u_offset_loop (
    .clk       (clk),
    .rst_n     (rst_clk_n),
    .run       (ofs_run),
    .abort     (ofs_abort),
    .load      (bypass),
    .load_code (ofs_manual),
    .decision  (ofs_cmp_sync),
    .valid     (cmp_vld_sync),
    .code      (ofs_code),
    .chop      (ofs_chop),
    .sa_clk    (ofs_sa_clk),
    .busy      (ofs_busy),
    .done      (ofs_done),
    .fault     (ofs_fault),
    .at_limit  (ofs_at_limit)
  );

  // Only one loop runs at a time, so each OR passes one register unchanged
  assign chop        = duty_chop | chain_chop | ofs_chop;
  assign sa_clk      = duty_sa_clk | chain_sa_clk | ofs_sa_clk;
  assign unused_busy = duty_busy ^ chain_busy ^ ofs_busy;

  // --------------------------------------------------------------------------
  // Line pattern and serialiser
  // --------------------------------------------------------------------------

  logic [63:0] line_word;

  pattern_source u_pattern (
    .clk             (clk),
    .rst_n           (rst_clk_n),
    .word            (word),
    .pattern         (pattern),
    .ctrl_pattern_en (ctrl_pattern_en),
    .line_word       (line_word)
  );

  serialiser u_serialiser (
    .clk       (clk),
    .clk312    (clk312),
    .rst_n     (rst_clk_n),
    .rst312_n  (rst_312_n),
    .line_word (line_word),
    .d32       (d32)
  );

endmodule
