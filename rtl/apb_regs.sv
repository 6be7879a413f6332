// ============================================================================
// apb_regs.sv
// APB register file of the control logic
// ============================================================================

module apb_regs #(
  parameter int CHAIN_WIDTH = 5
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   psel,
  input  logic                   penable,
  input  logic                   pwrite,
  input  logic [7:0]             paddr,
  input  logic [31:0]            pwdata,
  output logic [31:0]            prdata,
  output logic                   pslverr,
  input  logic [3:0]             state,
  input  logic                   ready,
  input  logic [3:0]             error_code,
  input  logic                   preset_error,
  input  logic                   duty_at_limit,
  input  logic                   chain_at_limit,
  input  logic                   ofs_at_limit,
  input  logic [6:0]             dcc_code,
  input  logic [CHAIN_WIDTH-1:0] chain_code,
  input  logic [5:0]             ofs_code,
  input  logic [11:0]            shadow_sign,
  input  logic [59:0]            shadow_mag,
  output logic                   start,
  output logic                   commit,
  output logic                   clear_error,
  output logic                   preset_sel,
  output logic [1:0]             pattern,
  output logic                   bypass,
  output logic [6:0]             dcc_manual,
  output logic [CHAIN_WIDTH-1:0] chain_manual,
  output logic [5:0]             ofs_manual,
  output logic                   shadow_write,
  output logic [3:0]             preset_slot,
  output logic [5:0]             write_value
);

  // --------------------------------------------------------------------------
  // Word addresses (byte address / 4)
  // --------------------------------------------------------------------------

  localparam logic [5:0] CTRL_ADDR     = 6'h00;
  localparam logic [5:0] STATUS_ADDR   = 6'h01;
  localparam logic [5:0] DCC_ADDR      = 6'h02;
  localparam logic [5:0] OFS_ADDR      = 6'h03;
  localparam logic [5:0] PRESET0_FIRST = 6'h04;
  localparam logic [5:0] PRESET0_LAST  = 6'h09;
  localparam logic [5:0] PRESET1_FIRST = 6'h0c;
  localparam logic [5:0] PRESET1_LAST  = 6'h11;
  localparam logic [5:0] CHAIN_ADDR    = 6'h12;

  localparam logic [CHAIN_WIDTH-1:0] CHAIN_MID = 1 << (CHAIN_WIDTH - 1);

  // --------------------------------------------------------------------------
  // Decode
  // --------------------------------------------------------------------------

  logic [5:0] index;
  logic       aligned;
  logic       preset0_hit;
  logic       preset1_hit;
  logic       mapped;
  logic       write;
  logic       unused_pwdata;

  assign index       = paddr[7:2];
  assign aligned     = paddr[1:0] == 2'b00;
  assign preset0_hit = index >= PRESET0_FIRST && index <= PRESET0_LAST;
  assign preset1_hit = index >= PRESET1_FIRST && index <= PRESET1_LAST;
  assign mapped      = aligned && (index <= OFS_ADDR || index == CHAIN_ADDR ||
                                   preset0_hit || preset1_hit);
  assign write       = psel && penable && pwrite && mapped;

  assign pslverr       = psel && penable && !mapped;
  assign unused_pwdata = ^pwdata[31:7];

  // Preset tap slots: 0 to 5 for preset 0, 6 to 11 for preset 1
  assign shadow_write = write && (preset0_hit || preset1_hit);
  assign preset_slot  = 4'(index - (preset1_hit ? PRESET1_FIRST - 6'd6 : PRESET0_FIRST));
  assign write_value  = pwdata[5:0];

  // --------------------------------------------------------------------------
  // CTRL and the trim code registers
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      preset_sel  <= 1'b1;
      pattern     <= 2'd0;
      bypass      <= 1'b0;
      start       <= 1'b0;
      commit      <= 1'b0;
      clear_error <= 1'b0;
      dcc_manual   <= 7'd64;
      chain_manual <= CHAIN_MID;
      ofs_manual   <= 6'd32;
    end else begin
      start       <= write && index == CTRL_ADDR && pwdata[0];
      commit      <= write && index == CTRL_ADDR && pwdata[5];
      clear_error <= write && index == CTRL_ADDR && pwdata[6];

      if (write && index == CTRL_ADDR) begin
        preset_sel <= pwdata[1];
        pattern    <= pwdata[3:2];
        bypass     <= pwdata[4];
      end
      if (write && index == DCC_ADDR)   dcc_manual   <= pwdata[6:0];
      if (write && index == CHAIN_ADDR) chain_manual <= pwdata[CHAIN_WIDTH-1:0];
      if (write && index == OFS_ADDR)   ofs_manual   <= pwdata[5:0];
    end
  end

  // --------------------------------------------------------------------------
  // Read
  // --------------------------------------------------------------------------

  logic [31:0] read_value;

  always_comb begin
    read_value = '0;
    if (preset0_hit || preset1_hit)
      read_value[5:0] = {shadow_sign[preset_slot], shadow_mag[5*preset_slot +: 5]};
    else
      case (index)
        CTRL_ADDR:   read_value[4:1]  = {bypass, pattern, preset_sel};
        STATUS_ADDR: read_value[15:0] = {ofs_at_limit, chain_at_limit, duty_at_limit,
                                         preset_error, error_code, 3'b000, ready, state};
        DCC_ADDR:    read_value[6:0]  = dcc_code;
        OFS_ADDR:    read_value[5:0]  = ofs_code;
        CHAIN_ADDR:  read_value[CHAIN_WIDTH-1:0] = chain_code;
        default:     read_value       = '0;
      endcase
  end

  assign prdata = psel && !pwrite && mapped ? read_value : '0;

endmodule
