// ============================================================================
// trim_loop.sv
// Chopped interleaved binary-search trim with check decisions
// ============================================================================

module trim_loop #(
  parameter int WIDTH = 7
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,
  input  logic             abort,
  input  logic             load,
  input  logic [WIDTH-1:0] load_code,
  input  logic             decision,
  input  logic             valid,
  output logic [WIDTH-1:0] code,
  output logic             chop,
  output logic             sa_clk,
  output logic             busy,
  output logic             done,
  output logic             fault,
  output logic             at_limit
);

  // --------------------------------------------------------------------------
  // Steps and step timing
  // --------------------------------------------------------------------------

  localparam logic [WIDTH-1:0] TOP_CODE   = '1;
  localparam logic [WIDTH-1:0] MID_CODE   = TOP_CODE ^ (TOP_CODE >> 1);
  localparam logic [4:0]       CHECKS     = 5'd4;
  localparam logic [4:0]       LAST_STEP  = CHECKS + 5'(2 * WIDTH) - 5'd1;
  localparam logic [2:0]       STROBE     = 3'd2;
  localparam logic [2:0]       DECIDE     = 3'd5;

  logic [4:0]       step;
  logic [2:0]       tick;
  logic             finish;
  logic [WIDTH-1:0] search_direct;
  logic [WIDTH-1:0] search_swapped;
  logic [WIDTH-1:0] kept_code;
  logic [2:0]       checks;

  // Code and chop of a step: four checks at the end codes, then the direct
  // and swapped searches alternate, one bit each, MSB first
  function automatic logic [WIDTH:0] step_setting(input logic [4:0]       index,
                                                  input logic [WIDTH-1:0] direct,
                                                  input logic [WIDTH-1:0] swapped);
    logic [4:0] search_step;
    if (index < CHECKS)
      return {index[0], index[1] ? TOP_CODE : {WIDTH{1'b0}}};
    search_step = index - CHECKS;
    return {search_step[0], (search_step[0] ? swapped : direct) | (MID_CODE >> search_step[4:1])};
  endfunction

  // --------------------------------------------------------------------------
  // Decision of the current step
  // --------------------------------------------------------------------------

  logic [3:0]       bit_position;
  logic [WIDTH-1:0] trial_bit;
  logic             reversal_low;
  logic             reversal_high;
  logic             detector_fault;
  logic             keep_bit;
  logic [WIDTH-1:0] next_code;
  logic             next_chop;
  logic [WIDTH-1:0] code_mean;

  assign bit_position   = 4'((step - CHECKS) >> 1);
  assign trial_bit      = MID_CODE >> bit_position;

  // A stuck or chop-deaf detector never reverses its decision with chop. A
  // working one reverses at one end code at least, because a residual that
  // is smaller than the detector's own offset at the other end does not
  // reverse there. Reversals at both ends must show a residual that rises
  // from code 0 to the top. A residual beyond the range takes the searches
  // to that end code, which reports at limit.
  assign reversal_low   = checks[0] != checks[1];
  assign reversal_high  = checks[2] != decision;
  assign detector_fault = !(reversal_low || reversal_high) ||
                          (reversal_low && reversal_high && checks[0] && !checks[2]);
  assign keep_bit       = ~(decision ^ chop);
  assign {next_chop, next_code} = step_setting(step + 5'd1, search_direct, search_swapped);

  // Mean of the two searches, half rounded up, without a carry bit
  assign code_mean = (search_direct >> 1) + (search_swapped >> 1) +
                     {{(WIDTH-1){1'b0}}, search_direct[0] | search_swapped[0]};

  // --------------------------------------------------------------------------
  // Loop register
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code           <= MID_CODE;
      kept_code      <= MID_CODE;
      chop           <= 1'b0;
      sa_clk         <= 1'b0;
      busy           <= 1'b0;
      done           <= 1'b0;
      fault          <= 1'b0;
      at_limit       <= 1'b0;
      finish         <= 1'b0;
      step           <= '0;
      tick           <= '0;
      checks         <= '0;
      search_direct  <= '0;
      search_swapped <= '0;
    end else begin
      done  <= 1'b0;
      fault <= 1'b0;

      if (abort) begin
        if (busy) code <= kept_code;
        busy     <= 1'b0;
        chop     <= 1'b0;
        sa_clk   <= 1'b0;
        finish   <= 1'b0;
        at_limit <= 1'b0;

      end else if (run) begin
        // A restart keeps the code saved before the first run
        if (!busy) kept_code <= code;
        busy           <= 1'b1;
        finish         <= 1'b0;
        at_limit       <= 1'b0;
        sa_clk         <= 1'b0;
        step           <= '0;
        tick           <= '0;
        search_direct  <= '0;
        search_swapped <= '0;
        {chop, code}   <= step_setting('0, '0, '0);

      end else if (busy && finish) begin
        code     <= code_mean;
        at_limit <= search_direct == '0 || search_direct == TOP_CODE ||
                    search_swapped == '0 || search_swapped == TOP_CODE;
        chop     <= 1'b0;
        busy     <= 1'b0;
        finish   <= 1'b0;
        done     <= 1'b1;

      end else if (busy) begin
        // Filter wait, one sa_clk pulse, then wait for valid. The first clock
        // of the wait still holds a sample taken before sa_clk rose, so
        // valid is read from the sixth clock of the step on.
        if (tick != DECIDE) tick <= tick + 3'd1;
        sa_clk <= tick == STROBE;

        if (tick == DECIDE && valid) begin
          tick <= '0;
          if (step < CHECKS - 5'd1) checks[step[1:0]] <= decision;
          if (step == CHECKS - 5'd1 && detector_fault) begin
            code  <= kept_code;
            chop  <= 1'b0;
            busy  <= 1'b0;
            fault <= 1'b1;
          end else begin
            if (step >= CHECKS && keep_bit) begin
              if (chop) search_swapped <= search_swapped | trial_bit;
              else      search_direct  <= search_direct  | trial_bit;
            end
            if (step == LAST_STEP) begin
              finish <= 1'b1;
            end else begin
              step         <= step + 5'd1;
              {chop, code} <= {next_chop, next_code};
            end
          end
        end

      end else if (load) begin
        code <= load_code;
      end
    end
  end

endmodule
