// rx_cdr: baud-rate Mueller-Muller CDR and the dLev loop, one update a 16-bit word on clk125.
// Word-level contract: the training contract page, "The CDR (rx_cdr)". Sign-sign phase detector on data-1
// bits over 16 centres (the previous word's bit 15 and this word's bits 0..14); second-order filter into a
// phase accumulator with 9 fractional bits below the 6-bit PI code (proportional 1/8 code a word, integral
// 1/64 of it, clamped at 1/8 code a word), so the code moves at most one step a word and wraps modulo 64.
// dLev: sign-sign LMS on this word's data-1 error bits, 1/8 code a word. Lock windows of 256 words with the
// PI code treated as a phase (wrapped spread, circular mean). model/cdr.py (Cdr) holds the same registers.
module rx_cdr #(
  parameter logic [5:0] DLEV_RESET_CODE = 6'd32
) (
  input  logic        clk_i,            // clk125
  input  logic        rst_ni,
  input  logic        freeze_i,         // idle: hold everything
  input  logic [15:0] d_i,              // data word, bit 0 earliest
  input  logic [15:0] e_i,              // error word (1: sample above +dLev)
  input  logic        pd_en_i,          // phase loop runs this word
  input  logic        dlev_en_i,        // dLev loop runs this word
  input  logic        win_restart_i,    // the next counted word is a window's first
  input  logic        pi_load_i,        // ramp the PI code to pi_load_code_i
  input  logic [5:0]  pi_load_code_i,
  input  logic        dlev_load_i,      // set the dLev code
  input  logic [5:0]  dlev_load_code_i,
  output logic [5:0]  pi_o,             // PI phase code k, binary
  output logic [5:0]  pi_gray_o,        // k xor (k >> 1), from its own flops
  output logic [5:0]  dlev_o,           // dLev code: both error thresholds
  output logic        ramp_busy_o,
  output logic        win_done_o,       // a window ended at the last word
  output logic        lock_o,           // the last complete window met the lock rule
  output logic [5:0]  pi_mean_o,        // its circular mean
  output logic [5:0]  pi_spread_o,      // its wrapped spread
  output logic [5:0]  dlev_spread_o,    // its dLev max - min
  output logic [5:0]  dlev_mean_o       // its dLev code's mean, rounded
);

  localparam int unsigned FRAC_BITS        = 9;     // 1/512 code: KI below KP/64 needs 9
  localparam int unsigned PHASE_BITS       = 6 + FRAC_BITS;
  localparam int          KP               = 64;    // 1/8 code a word (DR3: dither within +-1 code)
  localparam int          KI               = 1;     // KP / 64
  localparam int          FREQ_MAX         = 64;    // |freq| <= KP: at most 1/4 code a word in all
  localparam int unsigned DLEV_FRAC_BITS   = 3;     // dLev moves 1/8 code a word
  localparam int unsigned DLEV_BITS        = 6 + DLEV_FRAC_BITS;
  localparam int unsigned WIN_WORDS        = 256;
  localparam int          LOCK_PI_SPREAD   = 4;     // codes, wrapped spread
  localparam int          LOCK_DLEV_SPREAD = 2;     // codes

  // ---------------- registers: one packed struct, so that a clock edge is one change for the logic below
  typedef struct packed {
    logic [PHASE_BITS-1:0] phase;      // PI phase, 1/512 code, modulo 64 codes
    logic signed [7:0]     freq;       // integral path, 1/512 code a word
    logic [5:0]            gray;       // Gray code of the PI code
    logic [DLEV_BITS-1:0]  dlev;       // dLev, 1/8 code
    logic [1:0]            prev_d;     // previous word's d[15:14]
    logic                  prev_e;     // previous word's e[15]
    logic                  prev_ok;    // they belong to the word before this one
    logic                  ramp;       // a PI ramp runs
    logic [5:0]            target;     // its target
    logic [7:0]            wcnt;       // words into the window
    logic [5:0]            wref;       // the window's first PI code
    logic signed [6:0]     wmin;       // wrapped differences from it: min, max, sum
    logic signed [6:0]     wmax;
    logic signed [15:0]    wsum;
    logic [5:0]            dmin;       // dLev code: min, max
    logic [5:0]            dmax;
    logic [13:0]           dsum;       // dLev code: sum
    logic                  done;       // the last word ended a window
    logic                  lock;       // the last complete window's figures
    logic [5:0]            mean;
    logic [5:0]            spread;
    logic [5:0]            dspread;
    logic [5:0]            dmean;
  } cdr_t;

  cdr_t        cdr_q, cdr_d;
  cdr_t        cdr_c;        // the block's whole copies of its inputs (read once, whole)
  logic [15:0] din, ein;

  // ---------------- next state: phase detector, loops and lock window, from cdr_q and this word
  logic [15:0]       c_d, c_e, c_before, c_used, c_minus, pp, pm, pu, pd;
  logic signed [5:0] vote;
  logic signed [1:0] u;              // phase move: against the vote
  logic signed [8:0] freq_sum;
  logic signed [6:0] ramp_diff, diff, nmin, nmax;
  logic signed [15:0] nsum, mean_off;
  logic [13:0]       ndsum;
  logic [5:0]        pi_code, dlev_code, ndmin, ndmax, pi_next;

  always_comb begin
    cdr_c = cdr_q;        // whole copies: the block reads its inputs once, whole
    din = d_i;
    ein = e_i;
    cdr_d = cdr_c;
    pi_code = cdr_c.phase[PHASE_BITS-1:FRAC_BITS];
    dlev_code = cdr_c.dlev[DLEV_BITS-1:DLEV_FRAC_BITS];

    // phase detector, 16 centres: centre 0 = the previous word's bit 15, centre k = d[k-1];
    // term = (e ? +1 : -1) x (d[k+1] - d[k-1]): +1 where e equals the bit after the centre, -1 elsewhere,
    // for centres at 1 whose neighbours differ; centres 0 and 1 reach into the previous word
    c_d = {din[14:0], cdr_c.prev_d[1]};
    c_e = {ein[14:0], cdr_c.prev_e};
    c_before = {din[13:0], cdr_c.prev_d};
    c_used = {14'h3FFF, cdr_c.prev_ok, cdr_c.prev_ok} & c_d & (din ^ c_before);
    c_minus = c_used & (c_e ^ din);
    // population counts (adder trees): the vote's two signs, and dLev's data-1 bits above and below
    pp = c_used & ~c_minus;
    pm = c_minus;
    pu = din & ein;
    pd = din & ~ein;
    pp = (pp & 16'h5555) + ((pp >> 1) & 16'h5555);
    pm = (pm & 16'h5555) + ((pm >> 1) & 16'h5555);
    pu = (pu & 16'h5555) + ((pu >> 1) & 16'h5555);
    pd = (pd & 16'h5555) + ((pd >> 1) & 16'h5555);
    pp = (pp & 16'h3333) + ((pp >> 2) & 16'h3333);
    pm = (pm & 16'h3333) + ((pm >> 2) & 16'h3333);
    pu = (pu & 16'h3333) + ((pu >> 2) & 16'h3333);
    pd = (pd & 16'h3333) + ((pd >> 2) & 16'h3333);
    pp = (pp & 16'h0F0F) + ((pp >> 4) & 16'h0F0F);
    pm = (pm & 16'h0F0F) + ((pm >> 4) & 16'h0F0F);
    pu = (pu & 16'h0F0F) + ((pu >> 4) & 16'h0F0F);
    pd = (pd & 16'h0F0F) + ((pd >> 4) & 16'h0F0F);
    pp = (pp & 16'h00FF) + ((pp >> 8) & 16'h00FF);
    pm = (pm & 16'h00FF) + ((pm >> 8) & 16'h00FF);
    pu = (pu & 16'h00FF) + ((pu >> 8) & 16'h00FF);
    pd = (pd & 16'h00FF) + ((pd >> 8) & 16'h00FF);
    vote = signed'({1'b0, pp[4:0]}) - signed'({1'b0, pm[4:0]});
    u = (vote > 0) ? -2'sd1 : (vote < 0) ? 2'sd1 : 2'sd0;
    freq_sum = 9'(cdr_c.freq) + 9'(KI * u);
    ramp_diff = 7'(signed'({1'b0, cdr_c.target}) - signed'({1'b0, pi_code}));
    ramp_diff = ((ramp_diff + 7'sd32) & 7'sd63) - 7'sd32;

    // lock window: samples the codes before their update
    diff = 7'(signed'({1'b0, pi_code}) - signed'({1'b0, cdr_c.wref}));
    diff = ((diff + 7'sd32) & 7'sd63) - 7'sd32;
    if (cdr_c.wcnt == 8'd0) begin
      nmin = '0;
      nmax = '0;
      nsum = '0;
      ndmin = dlev_code;
      ndmax = dlev_code;
      ndsum = 14'(dlev_code);
    end else begin
      nmin = (diff < cdr_c.wmin) ? diff : cdr_c.wmin;
      nmax = (diff > cdr_c.wmax) ? diff : cdr_c.wmax;
      nsum = cdr_c.wsum + 16'(diff);
      ndmin = (dlev_code < cdr_c.dmin) ? dlev_code : cdr_c.dmin;
      ndmax = (dlev_code > cdr_c.dmax) ? dlev_code : cdr_c.dmax;
      ndsum = cdr_c.dsum + 14'(dlev_code);
    end
    mean_off = (nsum + 16'sd128) >>> 8;

    if (freeze_i) begin
      cdr_d.prev_ok = 1'b0;
    end else begin
      cdr_d.prev_d = din[15:14];
      cdr_d.prev_e = ein[15];
      cdr_d.prev_ok = 1'b1;
      // phase: a load starts a ramp; a ramp moves a code a word; else the loop
      if (pi_load_i) begin
        cdr_d.ramp = 1'b1;
        cdr_d.target = pi_load_code_i;
      end else if (cdr_c.ramp) begin
        cdr_d.freq = '0;
        if (ramp_diff == 0)     cdr_d.ramp  = 1'b0;
        else if (ramp_diff > 0) cdr_d.phase = cdr_c.phase + PHASE_BITS'(1 << FRAC_BITS);
        else                    cdr_d.phase = cdr_c.phase - PHASE_BITS'(1 << FRAC_BITS);
      end else if (pd_en_i) begin
        cdr_d.phase = cdr_c.phase + PHASE_BITS'(KP * u) + PHASE_BITS'(cdr_c.freq);
        if (freq_sum > FREQ_MAX)       cdr_d.freq = 8'(FREQ_MAX);
        else if (freq_sum < -FREQ_MAX) cdr_d.freq = -8'(FREQ_MAX);
        else                           cdr_d.freq = 8'(freq_sum);
      end
      // dLev
      if (dlev_load_i) begin
        cdr_d.dlev = {dlev_load_code_i, {DLEV_FRAC_BITS{1'b0}}};
      end else if (dlev_en_i) begin
        if (pu[4:0] > pd[4:0] && cdr_c.dlev != {DLEV_BITS{1'b1}}) cdr_d.dlev = cdr_c.dlev + 1'b1;
        else if (pd[4:0] > pu[4:0] && cdr_c.dlev != '0)          cdr_d.dlev = cdr_c.dlev - 1'b1;
      end
      // lock window
      cdr_d.done = 1'b0;
      if (win_restart_i) begin
        cdr_d.wcnt = '0;
      end else begin
        if (cdr_c.wcnt == 8'd0) cdr_d.wref = pi_code;
        cdr_d.wmin = nmin;
        cdr_d.wmax = nmax;
        cdr_d.wsum = nsum;
        cdr_d.dmin = ndmin;
        cdr_d.dmax = ndmax;
        cdr_d.dsum = ndsum;
        cdr_d.wcnt = cdr_c.wcnt + 1'b1;
        if (cdr_c.wcnt == 8'(WIN_WORDS - 1)) begin
          cdr_d.done = 1'b1;
          cdr_d.spread = 6'(nmax - nmin);
          cdr_d.dspread = ndmax - ndmin;
          cdr_d.lock = (int'(nmax - nmin) <= LOCK_PI_SPREAD) && (int'(ndmax - ndmin) <= LOCK_DLEV_SPREAD);
          cdr_d.mean = cdr_c.wref + 6'(mean_off);
          cdr_d.dmean = 6'((ndsum + 14'd128) >> 8);
        end
      end
    end
    pi_next = cdr_d.phase[PHASE_BITS-1:FRAC_BITS];
    cdr_d.gray = pi_next ^ (pi_next >> 1);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cdr_q      <= '0;
      cdr_q.dlev <= {DLEV_RESET_CODE, {DLEV_FRAC_BITS{1'b0}}};
    end else begin
      cdr_q <= cdr_d;
    end
  end

  assign pi_o          = cdr_q.phase[PHASE_BITS-1:FRAC_BITS];
  assign pi_gray_o     = cdr_q.gray;
  assign dlev_o        = cdr_q.dlev[DLEV_BITS-1:DLEV_FRAC_BITS];
  assign ramp_busy_o   = cdr_q.ramp;
  assign win_done_o    = cdr_q.done;
  assign lock_o        = cdr_q.lock;
  assign pi_mean_o     = cdr_q.mean;
  assign pi_spread_o   = cdr_q.spread;
  assign dlev_spread_o = cdr_q.dspread;
  assign dlev_mean_o   = cdr_q.dmean;

endmodule
