// ============================================================================
// unit_tb.sv
// Directed checks of glowtap_ctrl with ideal detectors
// ============================================================================

`timescale 1ps/1ps

module unit_tb;

  // --------------------------------------------------------------------------
  // Registers, states and error codes
  // --------------------------------------------------------------------------

  localparam logic [7:0] CTRL     = 8'h00;
  localparam logic [7:0] STATUS   = 8'h04;
  localparam logic [7:0] DCC_CODE = 8'h08;
  localparam logic [7:0] OFS_CODE = 8'h0c;
  localparam logic [7:0] PRESET0  = 8'h10;
  localparam logic [7:0] PRESET1  = 8'h30;
  localparam logic [7:0] CHAIN_CODE = 8'h48;

  localparam int START       = 1 << 0;
  localparam int PRESET_SEL  = 1 << 1;
  localparam int BYPASS      = 1 << 4;
  localparam int COMMIT      = 1 << 5;
  localparam int CLEAR_ERROR = 1 << 6;

  localparam int OFFSET_STATE = 4;
  localparam int READY_STATE  = 5;
  localparam int ERROR_STATE  = 6;
  localparam int CHAIN_STATE  = 7;

  localparam logic [35:0] LONG_TAPS = {6'b110101, 5'd2, 5'd1, 5'd0, 5'd16, 5'd23, 5'd11};

  // --------------------------------------------------------------------------
  // Device and clocks
  // --------------------------------------------------------------------------

  logic        clk      = 1'b0;
  logic        clk312   = 1'b0;
  logic        rst_n    = 1'b0;
  logic        psel     = 1'b0;
  logic        penable  = 1'b0;
  logic        pwrite   = 1'b0;
  logic [7:0]  paddr    = '0;
  logic [31:0] pwdata   = '0;
  logic [63:0] word     = '0;
  logic        duty_cmp = 1'b0;
  logic        ofs_cmp  = 1'b0;
  logic        cmp_vld  = 1'b0;
  logic        bias_ok  = 1'b0;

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

  always begin
    #1600 clk312 = ~clk312;
    if (clk312) clk = ~clk;
  end

  int clocks = 0;
  int release_clock;
  int ready_clock = -1;
  always @(posedge clk) clocks++;
  always @(posedge ready) if (ready_clock < 0) ready_clock = clocks;

  // --------------------------------------------------------------------------
  // Ideal detectors: r = code - target in LSB, decision r + offset > 0, input
  // reversed by chop; the SR latch holds the decision until the next strobe.
  // sense_en[1] selects the offset detector, and sense_sel turns the duty
  // sense path from the duty replica to the chain detector.
  // --------------------------------------------------------------------------

  real duty_target   = 40.3;
  real duty_offset   = 5.2;
  real chain_target  = 13.4;
  real chain_offset  = 2.3;
  real ofs_target    = 20.6;
  real ofs_offset    = -4.5;
  bit  duty_stuck    = 1'b0;
  bit  chain_stuck   = 1'b0;
  bit  swap_stuck    = 1'b0;
  bit  valid_absent  = 1'b0;
  bit  chain_silent  = 1'b0;
  bit  valid_held    = 1'b0;

  real residual;
  real offset;
  bit  decision;

  // A held cmp_vld stays high from one resolution until 200 ps after the
  // next sa_clk rise, and the next resolution comes two clocks later
  always @(posedge sa_clk) begin
    residual = sense_en[1] ? ofs_code - ofs_target :
               sense_sel   ? chain_code - chain_target : dcc_code - duty_target;
    offset   = sense_en[1] ? ofs_offset : sense_sel ? chain_offset : duty_offset;
    decision = chop && !swap_stuck ? offset - residual > 0.0 : residual + offset > 0.0;
    #200;
    if (valid_held) begin
      cmp_vld = 1'b0;
      #12800;
    end
    if (sense_en[1])    ofs_cmp  = decision;
    else if (sense_sel) duty_cmp = chain_stuck ? 1'b1 : decision;
    else                duty_cmp = duty_stuck ? 1'b0 : decision;
    if (!valid_absent && !(chain_silent && sense_sel)) cmp_vld = 1'b1;
  end

  always @(negedge sa_clk) if (!valid_held) #200 cmp_vld = 1'b0;

  // --------------------------------------------------------------------------
  // Loop monitors
  // --------------------------------------------------------------------------

  int   strobes;
  int   first_strobe;
  int   offset_select_clock;
  int   last_strobe;
  int   short_steps;
  int   long_steps;
  int   held_code_moves;
  int   pattern_misses;
  int   first_strobe_taps_wrong;
  int         loop_index;
  int         last_loop_index;
  logic [6:0] held_dcc;
  logic [4:0] held_chain;
  logic [5:0] held_ofs;

  task automatic clear_monitors;
    strobes                 = 0;
    first_strobe            = -1;
    last_strobe             = -1;
    short_steps             = 0;
    long_steps              = 0;
    held_code_moves         = 0;
    pattern_misses          = 0;
    first_strobe_taps_wrong = 0;
  endtask

  always @(posedge sa_clk) begin
    if (strobes == 0 && {tap_sign, tap_mag} != LONG_TAPS) first_strobe_taps_wrong = 1;
    if (last_strobe >= 0 && clocks - last_strobe < 6) short_steps++;
    if (last_strobe >= 0 && clocks - last_strobe > 6) long_steps++;
    if (strobes == 0) first_strobe = clocks;
    last_strobe = clocks;
    strobes++;

    // The codes of the loops not running hold, and the offset loop sees 1100
    loop_index = sense_en[1] ? 2 : sense_sel ? 1 : 0;
    if (strobes == 1 || loop_index != last_loop_index) begin
      held_dcc   = dcc_code;
      held_chain = chain_code;
      held_ofs   = ofs_code;
    end
    last_loop_index = loop_index;
    if (loop_index != 0 && dcc_code != held_dcc) held_code_moves++;
    if (loop_index != 1 && chain_code != held_chain) held_code_moves++;
    if (loop_index != 2 && ofs_code != held_ofs) held_code_moves++;
    if (loop_index == 2 && d32 != 32'h3333_3333) pattern_misses++;
  end

  always @(posedge sense_en[1]) offset_select_clock = clocks;

  // --------------------------------------------------------------------------
  // Bookkeeping and APB
  // --------------------------------------------------------------------------

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic apb_write(input logic [7:0] address, input int value);
    @(negedge clk);
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = address;
    pwdata = value;
    @(negedge clk);
    penable = 1'b1;
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk);
    psel   = 1'b1;
    pwrite = 1'b0;
    paddr  = address;
    @(negedge clk);
    penable = 1'b1;
    #1 value = prdata;
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  // Wait for a STATUS state, by clock count
  task automatic wait_state(input int state, input int limit, output int waited);
    logic [31:0] status;
    waited = 0;
    status = '0;
    while (waited < limit) begin
      apb_read(STATUS, status);
      waited += 3;
      if (status[3:0] == state) break;
    end
  endtask

  function automatic real distance(input int code, input real target);
    return code > target ? code - target : target - code;
  endfunction

  // Codes that a direct and a swapped MSB-first search reach on the ideal
  // detector, and their mean, from the threshold crossings alone
  function automatic int ideal_code(input real target, input real offset, input int top);
    int direct;
    int swapped;
    direct  = $rtoi($floor(target - offset));
    swapped = $rtoi($ceil(target + offset)) - 1;
    if (direct < 0)    direct = 0;
    if (direct > top)  direct = top;
    if (swapped < 0)   swapped = 0;
    if (swapped > top) swapped = top;
    return (direct + swapped + 1) / 2;
  endfunction

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  logic [31:0] value;
  logic [31:0] status;
  int          waited;
  logic [6:0]  kept_dcc;
  logic [4:0]  kept_chain;
  logic [5:0]  kept_ofs;
  logic [35:0] taps_before;

  // Serialiser capture
  logic [31:0] beats [64];
  int          beat_count;
  bit          capture = 1'b0;

  always @(posedge clk312) begin
    #100;
    if (capture && beat_count < 64) begin
      beats[beat_count] = d32;
      beat_count++;
    end
  end

  // PRBS7 line bits
  bit line_bits [2048];
  int prbs_breaks;
  int prbs_ones;

  // Words with distinct halves, changed on every clk edge
  int word_index = 0;
  bit drive_words = 1'b0;
  always @(posedge clk) begin
    #100;
    if (drive_words) begin
      word = {32'ha000_0000 + word_index, 32'h5000_0000 + word_index};
      word_index++;
    end
  end

  int  first_low;
  bit  order_ok;

  initial begin
    clear_monitors();

    // ---- bring-up on ideal detectors with offsets ----
    bias_ok = 1'b1;
    #10000 rst_n = 1'b1;
    release_clock = clocks;
    wait_state(READY_STATE, 3000, waited);
    apb_read(STATUS, status);
    $display("ready %0d clocks after the reset release", ready_clock - release_clock);
    check("bring-up ends ready with no error", status[3:0] == READY_STATE && status[4] &&
          status[11:8] == 0 && ready && error_code == 0);
    check("duty code is the mean of the two ideal searches",
          dcc_code == ideal_code(duty_target, duty_offset, 127));
    check("chain delay code is the mean of the two ideal searches",
          chain_code == ideal_code(chain_target, chain_offset, 31));
    check("offset code is the mean of the two ideal searches",
          ofs_code == ideal_code(ofs_target, ofs_offset, 63));
    check("trimmed codes within one LSB of the detector zero",
          distance(dcc_code, duty_target) <= 1.0 && distance(chain_code, chain_target) <= 1.0 &&
          distance(ofs_code, ofs_target) <= 1.0);
    check("18 duty, 14 chain delay and 16 offset decisions", strobes == 48);
    check("every step takes 6 clocks", short_steps == 0 && long_steps == 2);
    check("long preset loaded before the first decision", first_strobe_taps_wrong == 0);
    check("idle codes hold while another loop runs", held_code_moves == 0);
    check("offset loop sees 1100 on d32", pattern_misses == 0);
    check("sense path off when ready", sense_en == 2'b00 && !sense_sel && !sa_clk && !chop);
    check("ready within 480 clocks (3.07 us) on an ideal detector",
          ready_clock > 0 && ready_clock - release_clock <= 480);
    apb_read(CHAIN_CODE, value);
    check("CHAIN_CODE reads the trimmed chain delay code", value == {27'd0, chain_code});

    // ---- serialiser order ----
    apb_write(CTRL, PRESET_SEL);
    drive_words = 1'b1;
    repeat (4) @(posedge clk);
    beat_count = 0;
    capture    = 1'b1;
    repeat (33) @(posedge clk);
    capture     = 1'b0;
    drive_words = 1'b0;
    first_low   = -1;
    for (int i = 0; i < 2 && first_low < 0; i++)
      if (beats[i][31:28] == 4'h5) first_low = i;
    order_ok = first_low >= 0;
    for (int i = first_low; order_ok && i + 1 < 62; i += 2)
      order_ok = beats[i][31:28] == 4'h5 && beats[i + 1][31:28] == 4'ha &&
                 beats[i][27:0] == beats[i + 1][27:0] &&
                 (i < first_low + 2 || beats[i][27:0] == beats[i - 2][27:0] + 1);
    check("d32 sends word[31:0] then word[63:32], one word a clk", order_ok);

    // ---- PRBS7 in line order ----
    apb_write(CTRL, PRESET_SEL | (1 << 2));
    repeat (4) @(posedge clk);
    beat_count = 0;
    capture    = 1'b1;
    repeat (33) @(posedge clk);
    capture = 1'b0;
    for (int i = 0; i < 64; i++)
      for (int j = 0; j < 32; j++) line_bits[32 * i + j] = beats[i][j];
    prbs_breaks = 0;
    for (int n = 7; n < 2048; n++)
      if (line_bits[n] != (line_bits[n - 7] ^ line_bits[n - 6])) prbs_breaks++;
    prbs_ones = 0;
    for (int n = 0; n < 127; n++) prbs_ones += line_bits[n];
    check("PRBS7 follows x^7 + x^6 + 1 in line order", prbs_breaks == 0);
    check("PRBS7 period 127 (64 ones a period)", prbs_ones == 64);

    // ---- 24 mA rule at the limit and one step past it ----
    // Every weight is even, so no preset sums to 745; 746 is the first
    // illegal sum. 744: main 30, post1 12. 746: pre 1, main 31, post1 10.
    apb_write(PRESET0 + 0, 32'h20);
    apb_write(PRESET0 + 4, 30);
    apb_write(PRESET0 + 8, 32'h20 | 12);
    for (int k = 3; k < 6; k++) apb_write(PRESET0 + 4 * k, 32'h20);
    apb_write(CTRL, PRESET_SEL | COMMIT);
    apb_read(STATUS, status);
    check("preset summing to 744 is accepted", !status[12]);
    apb_write(CTRL, 0);
    wait_state(READY_STATE, 1000, waited);
    check("preset 0 reaches the taps after the commit",
          {tap_sign, tap_mag} == {6'b111101, 5'd0, 5'd0, 5'd0, 5'd12, 5'd30, 5'd0});

    taps_before = {tap_sign, tap_mag};
    apb_write(PRESET0 + 0, 1);
    apb_write(PRESET0 + 4, 31);
    apb_write(PRESET0 + 8, 10);
    apb_write(CTRL, COMMIT);
    repeat (3) @(posedge clk);
    apb_read(STATUS, status);
    check("preset summing to 746 is refused", status[12] && {tap_sign, tap_mag} == taps_before);
    apb_read(PRESET0 + 4, value);
    check("refused preset stays readable in the shadow", value[5:0] == 31);
    apb_write(CTRL, CLEAR_ERROR);
    apb_read(STATUS, status);
    check("clear_error clears preset_error", !status[12]);

    // ---- preset switch while ready reruns the offset loop ----
    clear_monitors();
    kept_dcc   = dcc_code;
    kept_chain = chain_code;
    apb_write(CTRL, PRESET_SEL);
    wait_state(OFFSET_STATE, 30, waited);
    check("preset switch clears ready and enters the offset loop", waited < 30 && !ready);
    wait_state(READY_STATE, 1000, waited);
    check("offset loop reruns alone and ready returns",
          ready && strobes == 16 && held_code_moves == 0 && dcc_code == kept_dcc &&
          chain_code == kept_chain);
    check("rerun takes its first decision 8 clocks after the switch",
          first_strobe - offset_select_clock == 8);
    check("long preset on the taps after the switch", {tap_sign, tap_mag} == LONG_TAPS);

    // ---- preset switch in the clock that ends the offset loop ----
    // The last offset strobe rises 3 clocks before the last decision, and
    // done follows one clock later, so this write lands with done.
    clear_monitors();
    apb_write(CTRL, PRESET_SEL | START);
    wait (strobes == 48);
    @(posedge clk);
    @(posedge clk);
    apb_write(CTRL, 0);
    wait_state(READY_STATE, 1000, waited);
    repeat (200) @(posedge clk);
    check("preset switch as the offset loop ends still reruns it", ready && strobes == 64);
    apb_write(CTRL, PRESET_SEL);
    wait_state(READY_STATE, 1000, waited);

    // ---- CHAIN_CODE written while the loops run: output and read keep the trim ----
    kept_chain = chain_code;
    apb_write(CHAIN_CODE, 32'hffff_ffe5);
    repeat (2) @(posedge clk);
    apb_read(CHAIN_CODE, value);
    check("CHAIN_CODE write without bypass leaves chain_code and its read alone",
          chain_code == kept_chain && value == {27'd0, kept_chain});

    // ---- bypass ----
    clear_monitors();
    apb_write(DCC_CODE, 17);
    apb_write(OFS_CODE, 50);
    apb_write(CHAIN_CODE, 32'hffff_ffe5);
    apb_write(CTRL, PRESET_SEL | BYPASS | START);
    wait_state(READY_STATE, 1000, waited);
    apb_read(DCC_CODE, value);
    check("bypass reaches ready with no decision", ready && strobes == 0);
    check("bypass codes reach the outputs and read back",
          dcc_code == 17 && ofs_code == 50 && value[6:0] == 17);
    apb_read(CHAIN_CODE, value);
    check("bypass takes chain_code from the low 5 bits of CHAIN_CODE, upper bits read 0",
          chain_code == 5'd5 && value == 32'd5);
    apb_write(CHAIN_CODE, 9);
    repeat (2) @(posedge clk);
    apb_read(CHAIN_CODE, value);
    check("CHAIN_CODE write while bypassed moves chain_code at once",
          chain_code == 5'd9 && value == 32'd9);

    // ---- stuck duty detector: error 2, codes kept ----
    clear_monitors();
    duty_stuck = 1'b1;
    apb_write(CTRL, PRESET_SEL | START);
    wait_state(ERROR_STATE, 1000, waited);
    apb_read(STATUS, status);
    check("stuck duty decision stops with error 2", status[11:8] == 2 && error_code == 2);
    check("duty detector error keeps every code", dcc_code == 17 && chain_code == 9 && ofs_code == 50);
    duty_stuck = 1'b0;

    // ---- stuck chain detector: error 8, duty trimmed, chain and offset codes kept ----
    chain_stuck = 1'b1;
    apb_write(CTRL, PRESET_SEL | START);
    wait_state(ERROR_STATE, 1000, waited);
    apb_read(STATUS, status);
    check("stuck chain delay decision stops with error 8", status[11:8] == 8 && error_code == 8);
    check("chain detector error keeps the chain and offset codes and the trimmed duty code",
          chain_code == 9 && ofs_code == 50 && dcc_code == ideal_code(duty_target, duty_offset, 127));
    chain_stuck = 1'b0;

    // ---- chain detector without cmp_vld: time-out, error 10 ----
    chain_silent = 1'b1;
    apb_write(CTRL, PRESET_SEL | START);
    wait_state(ERROR_STATE, 1000, waited);
    apb_read(STATUS, status);
    check("missing cmp_vld in the chain delay loop stops with error 10",
          status[11:8] == 10 && error_code == 10 && chain_code == 9 && ofs_code == 50);
    chain_silent = 1'b0;

    // ---- chop without effect: error 2 ----
    swap_stuck = 1'b1;
    apb_write(CTRL, PRESET_SEL | START);
    wait_state(ERROR_STATE, 1000, waited);
    apb_read(STATUS, status);
    check("duty decision deaf to chop stops with error 2", status[11:8] == 2);
    swap_stuck = 1'b0;

    // ---- residual under the detector offset at the top code: trimmed ----
    ofs_target = 61.0;
    apb_write(CTRL, PRESET_SEL | START);
    wait_state(READY_STATE, 1000, waited);
    apb_read(STATUS, status);
    check("offset 2 LSB inside the range with a 4.5 LSB detector offset trims, at limit",
          ready && status[11:8] == 0 && status[15:13] == 3'b100 &&
          ofs_code == ideal_code(ofs_target, ofs_offset, 63) && distance(ofs_code, ofs_target) <= 1.0);

    // ---- offset beyond range by less than the detector offset: at limit ----
    ofs_target = 65.0;
    apb_write(CTRL, PRESET_SEL | START);
    wait_state(READY_STATE, 1000, waited);
    apb_read(STATUS, status);
    check("offset 2 LSB beyond range with a 4.5 LSB detector offset ends ready at limit",
          ready && status[11:8] == 0 && status[15:13] == 3'b100 &&
          ofs_code == ideal_code(ofs_target, ofs_offset, 63));

    // ---- offset beyond range: at limit, top code, duty code kept ----
    ofs_target = 70.0;
    apb_write(CTRL, PRESET_SEL | START);
    wait_state(READY_STATE, 1000, waited);
    apb_read(STATUS, status);
    check("offset beyond range ends ready at the top code with its at-limit bit alone",
          ready && status[11:8] == 0 && status[15:13] == 3'b100 && ofs_code == 63);
    check("offset at limit keeps the trimmed duty code",
          dcc_code == ideal_code(duty_target, duty_offset, 127));
    ofs_target = 20.6;

    // ---- chain delay beyond each end: at limit, offset loop still runs ----
    clear_monitors();
    chain_target = 34.0;
    apb_write(CTRL, PRESET_SEL | START);
    wait_state(READY_STATE, 1000, waited);
    apb_read(STATUS, status);
    check("chain delay beyond the top code ends ready with its at-limit bit alone and the offset trimmed",
          ready && status[11:8] == 0 && status[15:13] == 3'b010 && strobes == 48 && chain_code == 31 &&
          ofs_code == ideal_code(ofs_target, ofs_offset, 63));
    chain_target = -3.0;
    apb_write(CTRL, PRESET_SEL | START);
    wait_state(READY_STATE, 1000, waited);
    apb_read(STATUS, status);
    check("chain delay beyond code 0 ends ready at code 0 with its at-limit bit alone",
          ready && status[11:8] == 0 && status[15:13] == 3'b010 && chain_code == 0);
    chain_target = 13.4;

    // ---- duty beyond range: at limit, offset loop still runs ----
    clear_monitors();
    duty_target = 130.0;
    apb_write(CTRL, PRESET_SEL | START);
    wait_state(READY_STATE, 1000, waited);
    apb_read(STATUS, status);
    check("duty beyond range ends ready with its at-limit bit alone and the offset trimmed",
          ready && status[11:8] == 0 && status[15:13] == 3'b001 && strobes == 48 &&
          dcc_code == ideal_code(duty_target, duty_offset, 127) &&
          ofs_code == ideal_code(ofs_target, ofs_offset, 63));
    duty_target = 40.3;
    apb_write(CTRL, PRESET_SEL | START);
    wait_state(READY_STATE, 1000, waited);
    apb_read(STATUS, status);
    check("a rerun inside the range clears the at-limit bits", ready && status[15:13] == 3'b000);
    kept_dcc = dcc_code;

    // ---- missing cmp_vld: duty time-out, error 4 ----
    valid_absent = 1'b1;
    kept_chain = chain_code;
    kept_ofs   = ofs_code;
    apb_write(CTRL, PRESET_SEL | START);
    wait_state(ERROR_STATE, 1000, waited);
    apb_read(STATUS, status);
    check("missing cmp_vld stops with error 4", status[11:8] == 4);
    check("duty time-out keeps every code",
          dcc_code == kept_dcc && chain_code == kept_chain && ofs_code == kept_ofs);
    valid_absent = 1'b0;

    // ---- bias never settles: error 1 ----
    bias_ok = 1'b0;
    apb_write(CTRL, PRESET_SEL | START);
    wait_state(ERROR_STATE, 1000, waited);
    apb_read(STATUS, status);
    check("missing bias_ok stops with error 1 after 625 clocks",
          status[11:8] == 1 && waited >= 620 && waited <= 640);

    // ---- late cmp_vld held high between strobes ----
    bias_ok = 1'b1;
    valid_held = 1'b1;
    clear_monitors();
    apb_write(CTRL, PRESET_SEL | START);
    wait_state(READY_STATE, 1000, waited);
    check("held late cmp_vld trims to the same codes",
          ready && dcc_code == ideal_code(duty_target, duty_offset, 127) &&
          chain_code == ideal_code(chain_target, chain_offset, 31) &&
          ofs_code == ideal_code(ofs_target, ofs_offset, 63));
    check("held late cmp_vld lengthens every step and passes no stale decision",
          strobes == 48 && last_strobe > 0 && long_steps == 47 && short_steps == 0);
    valid_held = 1'b0;

    // ---- unmapped address ----
    @(negedge clk);
    psel  = 1'b1;
    paddr = 8'h28;
    @(negedge clk);
    penable = 1'b1;
    #1 check("unmapped address raises pslverr", pslverr && pready);
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
