// ============================================================================
// bringup_sequencer.sv
// Bias wait, preset load, duty, chain delay and offset trims
// ============================================================================

module bringup_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       clear_error,
  input  logic       bypass,
  input  logic       preset_change,
  input  logic       bias_ok,
  input  logic       duty_done,
  input  logic       duty_fault,
  input  logic       chain_done,
  input  logic       chain_fault,
  input  logic       ofs_done,
  input  logic       ofs_fault,
  output logic       duty_run,
  output logic       duty_abort,
  output logic       chain_run,
  output logic       chain_abort,
  output logic       ofs_run,
  output logic       ofs_abort,
  output logic       taps_on,
  output logic [1:0] sense_en,
  output logic       sense_sel,
  output logic       ctrl_pattern_en,
  output logic       ready,
  output logic [3:0] state,
  output logic [3:0] error_code
);

  // --------------------------------------------------------------------------
  // States, error codes and time-outs in clk periods (6.4 ns)
  // --------------------------------------------------------------------------

  localparam logic [3:0] RESET            = 4'd0;
  localparam logic [3:0] BIAS             = 4'd1;
  localparam logic [3:0] LOAD             = 4'd2;
  localparam logic [3:0] DUTY             = 4'd3;
  localparam logic [3:0] OFFSET           = 4'd4;
  localparam logic [3:0] READY            = 4'd5;
  localparam logic [3:0] ERROR            = 4'd6;
  localparam logic [3:0] CHAIN            = 4'd7;

  localparam logic [3:0] NO_ERROR         = 4'd0;
  localparam logic [3:0] BIAS_TIMEOUT     = 4'd1;
  localparam logic [3:0] DUTY_DETECTOR    = 4'd2;
  localparam logic [3:0] DUTY_TIMEOUT     = 4'd4;
  localparam logic [3:0] OFFSET_DETECTOR  = 4'd5;
  localparam logic [3:0] OFFSET_TIMEOUT   = 4'd7;
  localparam logic [3:0] CHAIN_DETECTOR   = 4'd8;
  localparam logic [3:0] CHAIN_TIMEOUT    = 4'd10;

  localparam logic [9:0] BIAS_SETTLE      = 10'd157;
  localparam logic [9:0] BIAS_LIMIT       = 10'd625;
  localparam logic [9:0] LOOP_LIMIT       = 10'd313;

  // A rerun from READY starts its loop 5 clocks after the preset change, so
  // the first check decision comes 8 clocks (51.2 ns) after it. The line
  // turns to 1100 at d32 1.5 clocks after the change and at the pads some
  // 3.6 ns later, and the sense filter, which held the traffic's level,
  // then has more than 25 ns to settle.
  localparam logic [9:0] RERUN_WAIT       = 10'd5;

  logic [9:0] timer;
  logic [3:0] next_state;
  logic [3:0] next_error;
  logic       restart;
  logic       rerun_wait;
  logic       next_rerun_wait;

  // --------------------------------------------------------------------------
  // Next state
  // --------------------------------------------------------------------------

  always_comb begin
    next_state      = state;
    next_error      = clear_error ? NO_ERROR : error_code;
    next_rerun_wait = 1'b0;
    duty_run        = 1'b0;
    duty_abort      = 1'b0;
    chain_run       = 1'b0;
    chain_abort     = 1'b0;
    ofs_run         = 1'b0;
    ofs_abort       = 1'b0;

    case (state)
      RESET:
        next_state = BIAS;

      BIAS:
        if (timer >= BIAS_SETTLE - 10'd1 && bias_ok) begin
          next_state = LOAD;
        end else if (timer == BIAS_LIMIT - 10'd1) begin
          next_state = ERROR;
          next_error = BIAS_TIMEOUT;
        end

      LOAD:
        if (bypass) begin
          next_state = READY;
        end else begin
          next_state = DUTY;
          duty_run   = 1'b1;
        end

      // An at-limit loop keeps its mean code and the sequence goes on
      DUTY:
        if (duty_fault) begin
          next_state = ERROR;
          next_error = DUTY_DETECTOR;
        end else if (duty_done && bypass) begin
          next_state = READY;
        end else if (duty_done) begin
          next_state = CHAIN;
          chain_run  = 1'b1;
        end else if (timer == LOOP_LIMIT - 10'd1) begin
          next_state = ERROR;
          next_error = DUTY_TIMEOUT;
          duty_abort = 1'b1;
        end

      // The chain detector reads the select net, so it runs after the duty loop
      CHAIN:
        if (chain_fault) begin
          next_state  = ERROR;
          next_error  = CHAIN_DETECTOR;
        end else if (chain_done && bypass) begin
          next_state  = READY;
        end else if (chain_done) begin
          next_state  = OFFSET;
          ofs_run     = 1'b1;
        end else if (timer == LOOP_LIMIT - 10'd1) begin
          next_state  = ERROR;
          next_error  = CHAIN_TIMEOUT;
          chain_abort = 1'b1;
        end

      // A preset change lasts one clock, so it outranks done, whose result
      // belongs to the previous preset. One during the rerun's wait starts
      // the wait again.
      OFFSET:
        if (rerun_wait) begin
          next_rerun_wait = preset_change || timer != RERUN_WAIT - 10'd1;
          ofs_run         = !next_rerun_wait;
        end else if (ofs_fault) begin
          next_state = ERROR;
          next_error = OFFSET_DETECTOR;
        end else if (preset_change) begin
          ofs_run    = 1'b1;
        end else if (ofs_done) begin
          next_state = READY;
        end else if (timer == LOOP_LIMIT - 10'd1) begin
          next_state = ERROR;
          next_error = OFFSET_TIMEOUT;
          ofs_abort  = 1'b1;
        end

      READY:
        if (preset_change && !bypass) begin
          next_state      = OFFSET;
          next_rerun_wait = 1'b1;
        end

      default:
        next_state = ERROR;
    endcase

    // A rerun keeps every trimmed code and leaves a running loop at its old code
    if (start) begin
      next_state      = BIAS;
      next_error      = NO_ERROR;
      next_rerun_wait = 1'b0;
      duty_run        = 1'b0;
      chain_run       = 1'b0;
      ofs_run         = 1'b0;
      duty_abort      = 1'b1;
      chain_abort     = 1'b1;
      ofs_abort       = 1'b1;
    end
  end

  assign restart = next_state != state || ofs_run || start || (rerun_wait && preset_change);

  // --------------------------------------------------------------------------
  // State, timer and registered outputs
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= RESET;
      error_code      <= NO_ERROR;
      timer           <= '0;
      rerun_wait      <= 1'b0;
      taps_on         <= 1'b0;
      sense_en        <= 2'b00;
      sense_sel       <= 1'b0;
      ctrl_pattern_en <= 1'b0;
      ready           <= 1'b0;
    end else begin
      state      <= next_state;
      error_code <= next_error;
      rerun_wait <= next_rerun_wait;

      if (restart)           timer <= '0;
      else if (timer != '1)  timer <= timer + 10'd1;

      if (next_state == LOAD) taps_on <= 1'b1;
      sense_en[0]     <= next_state == DUTY || next_state == CHAIN;
      sense_en[1]     <= next_state == OFFSET;
      sense_sel       <= next_state == CHAIN;
      ctrl_pattern_en <= next_state == READY;
      ready           <= next_state == READY;
    end
  end

endmodule
