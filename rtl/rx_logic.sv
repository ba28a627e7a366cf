// rx_logic: the receiver's logic top. The demux's 250 MHz beats become a 16-bit word on clk125 (rx_deser);
// rx_train (with rx_cdr and rx_offset_cal inside) trains and then tracks the lane; rx_prbs7 checks the
// words; rx_regs is the host's register port. Every code to the analog lane leaves a flop (the error
// thresholds a multiplexer of flops); the PI code leaves as its Gray code (Block interfaces, "Logic rules").
// Idle (the architecture, "Logic"): the host holds idle high; after two words of synchronisation every loop,
// counter and time-out freezes, and one word later ck_run falls, so the clock buffer's gate (ck_run | !idle)
// stops the clocks only after the freeze. When idle falls the clocks restart at once and the logic goes on
// from its held state one word after the synchroniser sees it, with no training state entered. Register
// writes that arrive from the word the synchroniser sees idle until the freeze ends are held and land after
// wake (design review DR9); earlier ones land before the freeze.
// Reset: rst_n clears every flop at once (asynchronous assertion); each clock domain leaves reset through its
// own two-flop synchroniser (rst125_sync_q, rst250_sync_q), so all of a domain's flops see the release on one
// edge (design review BR7).
module rx_logic #(
  parameter int unsigned W_VGA            = 2048,  // words after a VGA step (rx_train)
  parameter int unsigned CAL_DECISIONS    = 256,   // decisions a calibration step (LR3)
  parameter int unsigned THR_ZERO_CODE    = 32,    // the threshold DAC's 0 V code
  parameter int unsigned DLEV_TARGET_CODE = 45     // the 150 mV code (rx_train)
) (
  input  logic        clk250,
  input  logic        clk125,
  input  logic        rst_n,        // asynchronous, active low
  input  logic        idle,         // from the host
  input  logic [7:0]  d8,           // data demux, q0 the earliest bit, changes on clk250's falling edge
  input  logic [7:0]  e8,           // error demux, same
  output logic [15:0] word,         // data word on clk125, [0] the earliest bit
  output logic        ck_run,       // 0: the clocks may stop (clkbuf gate enable = ck_run | !idle)
  // codes to the analog lane
  output logic [2:0]  ctle,
  output logic [2:0]  vga,
  output logic [5:0]  pi,           // Gray code of the phase code k
  output logic [5:0]  thr_e,
  output logic [5:0]  thr_o,
  output logic [5:0]  trim_de,
  output logic [5:0]  trim_do,
  output logic [5:0]  trim_ee,
  output logic [5:0]  trim_eo,
  output logic        cal,
  output logic [15:0] status,       // the STATUS register (register map page)
  // register port on clk125
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata
);

  localparam int unsigned WordBits = 16;

  // ---------------------------------------------------------------------------------------------- reset
  logic [1:0] rst125_sync_q, rst250_sync_q;     // [1] the domain's reset, active low
  logic       rst125_n, rst250_n;

  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) rst125_sync_q <= 2'b00;
    else        rst125_sync_q <= {rst125_sync_q[0], 1'b1};
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) rst250_sync_q <= 2'b00;
    else        rst250_sync_q <= {rst250_sync_q[0], 1'b1};
  end

  assign rst125_n = rst125_sync_q[1];
  assign rst250_n = rst250_sync_q[1];

  // ---------------------------------------------------------------------------------------------- idle
  logic idle_meta_q, idle_q, freeze_q, ck_run_q;

  always_ff @(posedge clk125 or negedge rst125_n) begin
    if (!rst125_n) begin
      idle_meta_q <= 1'b0;
      idle_q      <= 1'b0;
      freeze_q    <= 1'b0;
      ck_run_q    <= 1'b1;
    end else begin
      idle_meta_q <= idle;
      idle_q      <= idle_meta_q;
      freeze_q    <= idle_q;
      ck_run_q    <= !(idle_q && freeze_q);   // falls one word after the freeze, rises with the wake
    end
  end

  assign ck_run = ck_run_q;

  // ---------------------------------------------------------------------------------------------- word
  logic [WordBits-1:0] d_word, e_word;

  rx_deser u_deser (
    .clk250_i (clk250),
    .clk125_i (clk125),
    .rst250_ni (rst250_n),
    .rst125_ni (rst125_n),
    .d8_i     (d8),
    .e8_i     (e8),
    .data_o   (d_word),
    .err_o    (e_word)
  );

  assign word = d_word;

  // ---------------------------------------------------------------------------------------------- training
  logic       train_go, cdr_en, dlev_en, wr, wr_refused;
  logic [2:0] wr_sel;
  logic [5:0] wr_data;
  logic [2:0] state;
  logic       busy, done, fail, nopair, lock;
  logic [3:0] timeout, cal_fail;
  logic [5:0] pi_k, pi_gray, dlev, pi_mean, pi_spread;
  logic       train_thr_fix_next;
  logic [5:0] train_thr_code;

  rx_train #(
    .W_VGA            (W_VGA),
    .CAL_DECISIONS    (CAL_DECISIONS),
    .THR_ZERO_CODE    (THR_ZERO_CODE),
    .DLEV_TARGET_CODE (DLEV_TARGET_CODE)
  ) u_train (
    .clk_i        (clk125),
    .rst_ni       (rst125_n),
    .freeze_i     (freeze_q),
    .d_i          (d_word),
    .e_i          (e_word),
    .train_i      (train_go),
    .cdr_en_i     (cdr_en),
    .dlev_en_i    (dlev_en),
    .wr_i         (wr),
    .wr_sel_i     (wr_sel),
    .wr_data_i    (wr_data),
    .ctle_o       (ctle),
    .vga_o        (vga),
    .pi_o         (pi_k),
    .pi_gray_o    (pi_gray),
    .thr_e_o      (),
    .thr_o_o      (),
    .thr_fix_o    (),
    .thr_fix_next_o (train_thr_fix_next),
    .thr_code_o   (train_thr_code),
    .trim_de_o    (trim_de),
    .trim_do_o    (trim_do),
    .trim_ee_o    (trim_ee),
    .trim_eo_o    (trim_eo),
    .cal_o        (cal),
    .dlev_o       (dlev),
    .state_o      (state),
    .busy_o       (busy),
    .done_o       (done),
    .fail_o       (fail),
    .timeout_o    (timeout),
    .nopair_o     (nopair),
    .cal_fail_o   (cal_fail),
    .lock_o       (lock),
    .pi_mean_o    (pi_mean),
    .pi_spread_o  (pi_spread),
    .wr_refused_o (wr_refused)
  );

  assign pi = pi_gray;

  // ---------------------------------------------------------------------------------------------- PRBS7
  logic                prbs_en, prbs_clear, prbs_err_word;
  logic [WordBits-1:0] prbs_count, prbs_gen_unused;

  rx_prbs7 u_prbs7 (
    .clk_i       (clk125),
    .rst_ni      (rst125_n),
    .gen_en_i    (1'b0),
    .gen_word_o  (prbs_gen_unused),
    .chk_en_i    (prbs_en && !freeze_q),      // primes again on the first word after a wake
    .chk_clear_i (prbs_clear),
    .chk_word_i  (d_word),
    .err_count_o (prbs_count),
    .err_word_o  (prbs_err_word)
  );

  // ---------------------------------------------------------------------------------------------- registers
  logic       thr_ovr;
  logic [5:0] reg_thr_e, reg_thr_o;
  logic [13:0] status_bits;

  // the host's codes (thr_ovr), else rx_train's: its fixed code, or the dLev code, one multiplexer before the
  // ports (the codes' budget counts the clock tree, half a word from clk125's port). Its select from its own flop,
  // loaded with the select's next value; the fixed codes kept as signals (* keep *): as one expression, synthesis
  // took the dLev code through two multiplexers (OpenSTA on the netlist)
  logic                  thr_fixed_q;             // thr_ovr || rx_train's thr_fix_o
  (* keep *) logic [5:0] thr_e_fixed, thr_o_fixed;
  logic                  thr_ovr_next;

  always_ff @(posedge clk125 or negedge rst125_n) begin
    if (!rst125_n) thr_fixed_q <= 1'b0;
    else        thr_fixed_q <= thr_ovr_next || train_thr_fix_next;
  end

  assign thr_e_fixed = thr_ovr ? reg_thr_e : train_thr_code;
  assign thr_o_fixed = thr_ovr ? reg_thr_o : train_thr_code;
  assign thr_e = thr_fixed_q ? thr_e_fixed : dlev;
  assign thr_o = thr_fixed_q ? thr_o_fixed : dlev;

  assign status_bits = {2'b00, cal_fail, 1'b0, prbs_err_word, freeze_q, nopair, busy, lock, fail, done};

  rx_regs u_regs (
    .clk_i        (clk125),
    .rst_ni       (rst125_n),
    .addr_i       (reg_addr),
    .wdata_i      (reg_wdata),
    .we_i         (reg_we),
    .rdata_o      (reg_rdata),
    .status_o     (status),
    .busy_i       (busy),
    .hold_i       (idle_q || freeze_q),         // held from the word whose strobe would meet the freeze
    .refused_i    (wr_refused),
    .ctle_i       (ctle),
    .vga_i        (vga),
    .pi_i         (pi_k),
    .dlev_i       (dlev),
    .thr_e_i      (thr_e),
    .thr_o_i      (thr_o),
    .trim_de_i    (trim_de),
    .trim_do_i    (trim_do),
    .trim_ee_i    (trim_ee),
    .trim_eo_i    (trim_eo),
    .status_i     (status_bits),
    .train_i      ({9'd0, timeout, state}),
    .pi_win_i     ({2'b00, pi_spread, 2'b00, pi_mean}),
    .prbs_count_i (prbs_count),
    .train_o      (train_go),
    .cdr_en_o     (cdr_en),
    .dlev_en_o    (dlev_en),
    .prbs_en_o    (prbs_en),
    .prbs_clear_o (prbs_clear),
    .thr_ovr_o    (thr_ovr),
    .thr_ovr_next_o (thr_ovr_next),
    .thr_e_o      (reg_thr_e),
    .thr_o_o      (reg_thr_o),
    .wr_o         (wr),
    .wr_sel_o     (wr_sel),
    .wr_data_o    (wr_data)
  );

endmodule
