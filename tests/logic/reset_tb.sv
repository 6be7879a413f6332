// ============================================================================
// reset_tb.sv
// Unknown outputs of glowtap_ctrl through and after reset
// ============================================================================

`timescale 1ps/1ps

module reset_tb;

  // --------------------------------------------------------------------------
  // Stimulus, unknown wherever a real input can be
  // --------------------------------------------------------------------------

  localparam int RESET_CLOCKS = 16;
  localparam int AFTER_CLOCKS = 200;
  localparam int OUTPUT_BITS  = 130;

  logic        clk     = 1'b0;
  logic        clk312  = 1'b0;
  logic        rst_n   = 1'bx;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = 'x;
  logic [31:0] pwdata  = 'x;
  logic [63:0] word    = 'x;
  logic        duty_cmp = 1'bx;
  logic        ofs_cmp  = 1'bx;
  logic        cmp_vld  = 1'bx;
  logic        bias_ok  = 1'bx;

  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [31:0] d32;
  logic [5:0]  tap_sign;
  logic [29:0] tap_mag;
  logic [6:0]  dcc_code;
  logic [4:0]  chain_code;
  logic [5:0]  ofs_code;
  logic [1:0]  sense_en;
  logic        sense_sel;
  logic        chop;
  logic        sa_clk;
  logic        ready;
  logic [3:0]  error_code;

  glowtap_ctrl dut (.*);

  // Both clocks change in one time step, clk with every other clk312 edge
  always begin
    #1600 clk312 = ~clk312;
    if (clk312) clk = ~clk;
  end

  // --------------------------------------------------------------------------
  // Unknown bits, sampled at every falling clk312 edge
  // --------------------------------------------------------------------------

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] seen_unknown = '0;
  logic                   sampling     = 1'b0;

  assign outputs = {prdata, pready, pslverr, d32, tap_sign, tap_mag, dcc_code, chain_code,
                    ofs_code, sense_en, sense_sel, chop, sa_clk, ready, error_code};

  task automatic sample_outputs;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) seen_unknown[i] = 1'b1;
  endtask

  always @(negedge clk312)
    if (sampling) sample_outputs();

  // --------------------------------------------------------------------------
  // Reset, release and count
  // --------------------------------------------------------------------------

  // Port and bit of a position in the concatenation above
  function automatic string port_bit(input int position);
    int    low;
    string name;
    if      (position >= 98) begin name = "prdata";     low = 98; end
    else if (position >= 97) begin name = "pready";     low = 97; end
    else if (position >= 96) begin name = "pslverr";    low = 96; end
    else if (position >= 64) begin name = "d32";        low = 64; end
    else if (position >= 58) begin name = "tap_sign";   low = 58; end
    else if (position >= 28) begin name = "tap_mag";    low = 28; end
    else if (position >= 21) begin name = "dcc_code";   low = 21; end
    else if (position >= 16) begin name = "chain_code"; low = 16; end
    else if (position >= 10) begin name = "ofs_code";   low = 10; end
    else if (position >= 8)  begin name = "sense_en";   low = 8;  end
    else if (position >= 7)  begin name = "sense_sel";  low = 7;  end
    else if (position >= 6)  begin name = "chop";       low = 6;  end
    else if (position >= 5)  begin name = "sa_clk";     low = 5;  end
    else if (position >= 4)  begin name = "ready";      low = 4;  end
    else                     begin name = "error_code"; low = 0;  end
    return $sformatf("%s[%0d]", name, position - low);
  endfunction

  int unknowns;

  initial begin
    // The first sample comes before any clock edge, so every output must be
    // cleared by the asynchronous reset alone
    #1000 rst_n = 1'b0;
    #100  sampling = 1'b1;
    sample_outputs();
    repeat (RESET_CLOCKS) @(posedge clk);
    #1000 rst_n = 1'b1;
    repeat (AFTER_CLOCKS) @(posedge clk);
    @(negedge clk312);
    #1 sampling = 1'b0;

    unknowns = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (seen_unknown[i]) begin
        unknowns++;
        $display("unknown after reset: %s", port_bit(i));
      end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
