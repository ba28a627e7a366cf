// rx_train: the training sequencer, CAL -> ACQUIRE -> AGC and CTLE scan -> MISSION (or FAIL), one update a
// 16-bit word on clk125. It holds the CTLE and VGA codes, instantiates rx_cdr (PI code, dLev) and
// rx_offset_cal (trims), multiplexes the error thresholds, and takes the register port's code writes.
// Word-level contract, ports and time-outs: the training contract page. model/train.py (Trainer) holds the
// same registers and takes the same decisions on the same bits.
module rx_train #(
  parameter int unsigned W_VGA            = 2048,   // words after a VGA step (vga bench: offset settling at slow)
  parameter int unsigned CAL_DECISIONS    = 256,    // decisions a calibration step
  parameter logic [5:0]  THR_ZERO_CODE    = 6'd32,  // threshold DAC's 0 V code (thr_dac: +half a step)
  parameter logic [5:0]  DLEV_TARGET_CODE = 6'd45,  // 150 mV (bench model's threshold runs print each corner's)
  parameter real         VGA_DB_PER_CODE  = 1.85    // VGA gain a code: the saved models' mean main-cursor step
) (
  input  logic        clk_i,          // clk125
  input  logic        rst_ni,         // a training starts when it rises
  input  logic        freeze_i,       // idle: hold everything
  input  logic [15:0] d_i,            // data word, bit 0 earliest, even bits from the even slicer
  input  logic [15:0] e_i,            // error word, same order
  input  logic        train_i,        // start a training from MISSION (done) or FAIL
  input  logic        cdr_en_i,       // phase loop enable once done
  input  logic        dlev_en_i,      // dLev loop enable once done
  input  logic        wr_i,           // code write (one word)
  input  logic [2:0]  wr_sel_i,       // 0 ctle, 1 vga, 2 pi (ramped), 3 dlev, 4..7 trim de, do, ee, eo
  input  logic [5:0]  wr_data_i,
  output logic [2:0]  ctle_o,
  output logic [2:0]  vga_o,
  output logic [5:0]  pi_o,           // binary phase code k
  output logic [5:0]  pi_gray_o,      // Gray code of k, from flops: to the pi
  output logic [5:0]  thr_e_o,        // error thresholds: 0 V code in CAL, the scan's code in SCAN, else dLev
  output logic [5:0]  thr_o_o,
  output logic        thr_fix_o,      // the thresholds are thr_code_o (cal runs, or SCAN), not dLev
  output logic        thr_fix_next_o, // thr_fix_o after the next edge
  output logic [5:0]  thr_code_o,     // for rx_logic, which puts the dLev code one multiplexer before its ports
  output logic [5:0]  trim_de_o,
  output logic [5:0]  trim_do_o,
  output logic [5:0]  trim_ee_o,
  output logic [5:0]  trim_eo_o,
  output logic        cal_o,
  output logic [5:0]  dlev_o,
  output logic [2:0]  state_o,        // 1 CAL 2 ACQUIRE 3 AGC 4 SCAN 5 MISSION 6 FAIL
  output logic        busy_o,
  output logic        done_o,
  output logic        fail_o,
  output logic [3:0]  timeout_o,      // [0] CAL [1] ACQUIRE [2] AGC and SCAN [3] MISSION's final AGC
  output logic        nopair_o,
  output logic [3:0]  cal_fail_o,     // [0] de [1] do [2] ee [3] eo
  output logic        lock_o,
  output logic [5:0]  pi_mean_o,
  output logic [5:0]  pi_spread_o,
  output logic        wr_refused_o
);

  // Time-outs: the model's worst count for the state over tt, slow and fast, 8 training seeds each and the weak
  // front ends, plus 25 %: its W_VGA waits (a count) and its other words, each the worst (the training contract
  // page, "Time-outs"; model/train.py)
  localparam int unsigned CAL_TOUT  = (5 * 242 + 3) / 4;                        // CAL_TIMEOUT_WORDS
  localparam int unsigned ACQ_TOUT  = (5 * (7 * W_VGA + 2056) + 3) / 4;          // ACQ_TIMEOUT_WORDS
  localparam int unsigned SCAN_TOUT = (5 * (4 * W_VGA + 7321) + 3) / 4;          // SCAN_TIMEOUT_WORDS
  localparam int unsigned MIS_TOUT  = (5 * (2 * W_VGA + 257) + 3) / 4;           // MISSION_AGC_TIMEOUT_WORDS
  localparam int unsigned TOUT_MAX  = (SCAN_TOUT > MIS_TOUT) ? ((SCAN_TOUT > ACQ_TOUT) ? SCAN_TOUT : ACQ_TOUT) :
                                      ((MIS_TOUT > ACQ_TOUT) ? MIS_TOUT : ACQ_TOUT);
  localparam int unsigned TOUT_BITS = $clog2(TOUT_MAX) + 1;   // a down-counter: the time-out is its sign bit
  localparam int unsigned SETTLE_WORDS  = 8;      // a code change reaches the bits (lane latency <= 6 words)
  localparam int unsigned SCAN_WORDS    = 32;     // words counted a scan threshold (about 256 data-1 bits)
  localparam int unsigned SCAN_ENTRY_WORDS = 16;  // the PI ramp to the window's mean (<= 2 codes) and the latency
  localparam int unsigned SETTLE_MAX_WINDOWS = 8; // unlocked windows before a pair is invalid
  localparam int unsigned WAIT_MAX      = (W_VGA > SCAN_WORDS) ? W_VGA : SCAN_WORDS;
  localparam int unsigned WAIT_BITS     = $clog2(WAIT_MAX) + 1;  // a down-counter: the end is its sign bit
  localparam logic [2:0]  CTLE_ACQ      = 3'd4;
  localparam logic [2:0]  VGA_ACQ       = 3'd0;
  localparam logic [2:0]  VGA_TOP       = 3'd7;
  localparam logic [5:0]  DLEV_RAIL_CODE = 6'd61; // within 2 codes of the DAC's top: railed pair
  localparam logic [5:0]  DLEV_MIN_CODE  = THR_ZERO_CODE + 6'd4;  // no-signal floor, about 40 mV: a data level, not noise
  localparam logic [5:0]  AGC_LOW_CODE   = DLEV_TARGET_CODE - 6'd1; // AGC dead band: +-1 code of the target,
  localparam logic [5:0]  AGC_HIGH_CODE  = DLEV_TARGET_CODE + 6'd1; // so the dLev loop's dither moves no step

  // VGA codes to step at each dLev code m: dLev's distance from the target in dB over the VGA's gain a code,
  // rounded half away from zero, within -7..7, at least one code outside the dead band. Code m lies at 2 (m - Z) + 1
  // half steps of the threshold DAC (its 0 V code half a step up); no level asks for the whole range.
  // model/train.py's agc_step_table() is the same table.
  function automatic logic [3:0] agc_step(input int m);
    real lev, tgt, x;
    int  k;
    lev = 2.0 * m - 2.0 * THR_ZERO_CODE + 1.0;
    tgt = 2.0 * DLEV_TARGET_CODE - 2.0 * THR_ZERO_CODE + 1.0;
    if (lev <= 0.0) begin
      k = 7;
    end else begin
      x = 20.0 * $log10(tgt / lev) / VGA_DB_PER_CODE;
      k = (x >= 0.0) ? int'($floor(x + 0.5)) : -int'($floor(-x + 0.5));
    end
    if (m < int'(AGC_LOW_CODE))       k = (k < 1) ? 1 : k;
    else if (m > int'(AGC_HIGH_CODE)) k = (k > -1) ? -1 : k;
    else                              k = 0;
    if (k > 7)  k = 7;
    if (k < -7) k = -7;
    return 4'(k);
  endfunction

  function automatic logic [255:0] agc_step_table();
    logic [255:0] t;
    for (int m = 0; m < 64; m++) t[4*m +: 4] = agc_step(m);
    return t;
  endfunction

  localparam logic [255:0] AGC_STEPS = agc_step_table();   // 4 bits a dLev code, two's complement

  typedef enum logic [2:0] {
    S_CAL = 3'd1, S_ACQ = 3'd2, S_AGC = 3'd3, S_SCAN = 3'd4, S_MISSION = 3'd5, S_FAIL = 3'd6
  } state_e;
  typedef enum logic [1:0] {SUB_ENTER, SUB_WAIT, SUB_WIN, SUB_COUNT} sub_e;   // SUB_COUNT: scan count, or MISSION running
  typedef enum logic [1:0] {DIR_NONE, DIR_UP, DIR_DOWN} dir_e;

  // ---------------- registers: one packed struct, so that a clock edge is one change for the logic below
  typedef struct packed {
    state_e               state;
    sub_e                 sub;
    dir_e                 dir;        // the AGC's direction for this pair
    logic [2:0]           ctle;
    logic [2:0]           vga;
    logic [3:0]           tries;      // unlocked windows of this settle
    logic [WAIT_BITS-1:0] wcount;     // words left to wait or count, less one: the wait ends when it is -1
    logic [TOUT_BITS-1:0] tout;       // words left in this state, less two: the time-out is due when it is -1
    logic [5:0]           scan_thr;
    logic                 seen;       // a data-1 bit below the scan threshold
    logic                 data1;      // a data-1 bit in this scan count
    logic                 best_ok;
    logic [2:0]           best_ctle;
    logic [2:0]           best_vga;
    logic [5:0]           best_edge;  // relative to THR_ZERO_CODE
    logic [5:0]           best_lev;
    logic                 done;
    logic                 fail;
    logic                 nopair;
    logic                 refused;
    logic [3:0]           tout_flag;
  } train_t;

  train_t tr_q, tr_d;
  train_t tr_c;                        // the block's whole copy of tr_q (read once, whole)

  // ---------------- the two loops' modules
  logic       pd_en, dlev_en, win_restart, pi_load, dlev_load, cal_start, cal_stop, trim_wr;
  logic [5:0] dlev_load_code;
  logic [5:0] cdr_pi, cdr_gray, cdr_dlev, cdr_mean, cdr_spread, cdr_dspread, cdr_dmean;
  logic [5:0] pi_load_code;
  logic       cdr_ramp, cdr_win_done, cdr_lock;
  logic       oc_cal, oc_cal_next, oc_done;
  logic [5:0] oc_de, oc_do, oc_ee, oc_eo;
  logic [3:0] oc_fail;

  rx_cdr #(.DLEV_RESET_CODE(THR_ZERO_CODE)) u_cdr (
    .clk_i, .rst_ni, .freeze_i, .d_i, .e_i,
    .pd_en_i(pd_en), .dlev_en_i(dlev_en), .win_restart_i(win_restart),
    .pi_load_i(pi_load), .pi_load_code_i(pi_load_code),
    .dlev_load_i(dlev_load), .dlev_load_code_i(dlev_load_code),
    .pi_o(cdr_pi), .pi_gray_o(cdr_gray), .dlev_o(cdr_dlev), .ramp_busy_o(cdr_ramp),
    .win_done_o(cdr_win_done), .lock_o(cdr_lock), .pi_mean_o(cdr_mean),
    .pi_spread_o(cdr_spread), .dlev_spread_o(cdr_dspread), .dlev_mean_o(cdr_dmean)
  );

  rx_offset_cal #(.N_DECISIONS(CAL_DECISIONS), .SETTLE_WORDS(SETTLE_WORDS)) u_cal (
    .clk_i, .rst_ni, .freeze_i, .start_i(cal_start), .stop_i(cal_stop), .d_i, .e_i,
    .wr_i(trim_wr), .wr_sel_i(wr_sel_i[1:0]), .wr_code_i(wr_data_i),
    .cal_o(oc_cal), .cal_next_o(oc_cal_next), .done_o(oc_done),
    .trim_de_o(oc_de), .trim_do_o(oc_do), .trim_ee_o(oc_ee), .trim_eo_o(oc_eo), .cal_fail_o(oc_fail)
  );

  // ---------------- sequencer
  logic       running;                       // MISSION after done: the host's enables rule the loops
  logic       wr_ok;
  logic [5:0] edge_rel, lev_rel;
  logic [11:0] new_x_best, best_x_new;
  logic [11:0] new_x_best_q, best_x_new_q;   // the products of the registers two words before (timing, below)
  logic        better_q;                      // their comparison, a word later
  logic        thr_fix_q;                     // oc_cal || tr_q.state == S_SCAN, from the values the edge loads
  logic [5:0]  thr_code_q;                    // oc_cal ? 0 V code : scan_thr, likewise (read while thr_fix_q)
  logic        better;
  logic       below_now, seen_now, data1_now;
  logic       next_pair;                    // this CTLE code's pair is invalid (or unscored): the next code
  logic       tout_hit;                     // AGC and SCAN's, or MISSION's final AGC's, time-out this word
  logic       wait_end;                     // the wait or count ends this word (wcount's sign bit)
  logic       tout_due;                     // the state's time-out is due this word (tout's sign bit)
  logic       acq_exit;                     // ACQUIRE's lock: a locked window with its mean dLev on the floor
  logic [5:0] dm;                           // the last window's mean dLev code (a flop): the window-end decisions'
  logic signed [3:0] agc_n;                 // VGA codes to step from dm (AGC_STEPS)
  logic signed [4:0] vga_sum;
  logic [2:0] vga_up, vga_dn;               // vga + agc_n within the code range
  logic [2:0] wr_code3;
  assign wr_code3 = wr_data_i[2:0];

  always_comb begin
    tr_c = tr_q;
    tr_d = tr_c;
    win_restart = 1'b0;
    dlev_load = 1'b0;
    dlev_load_code = DLEV_TARGET_CODE;
    cal_start = 1'b0;
    pi_load = 1'b0;
    pi_load_code = wr_data_i;
    trim_wr = 1'b0;
    // CAL's time-out stops the search; from flops alone (while the search runs, it is not done)
    cal_stop = (tr_c.state == S_CAL) && (tr_c.sub != SUB_ENTER) && tr_c.tout[TOUT_BITS-1];
    next_pair = 1'b0;
    tout_hit = 1'b0;

    running = (tr_c.state == S_MISSION) && (tr_c.sub == SUB_COUNT);
    wr_ok = !freeze_i && (running || tr_c.state == S_FAIL);
    tr_d.refused = wr_i && !wr_ok;
    below_now = |(d_i & ~e_i);
    seen_now = tr_c.seen | below_now;
    data1_now = tr_c.data1 | (|d_i);
    dm = cdr_dmean;
    agc_n = signed'(AGC_STEPS[4*dm +: 4]);
    vga_sum = signed'({2'b00, tr_c.vga}) + 5'(agc_n);
    vga_up = (vga_sum > 5'sd7) ? VGA_TOP : vga_sum[2:0];
    vga_dn = (vga_sum < 5'sd0) ? 3'd0 : vga_sum[2:0];
    wait_end = tr_c.wcount[WAIT_BITS-1];
    tout_due = tr_c.tout[TOUT_BITS-1];
    acq_exit = (tr_c.sub == SUB_WIN) && cdr_win_done && cdr_lock && (dm >= DLEV_MIN_CODE);
    edge_rel = tr_c.scan_thr - THR_ZERO_CODE;
    lev_rel = cdr_dlev - THR_ZERO_CODE;
    new_x_best = edge_rel * tr_c.best_lev;
    best_x_new = tr_c.best_edge * lev_rel;
    // a scan threshold's score against the best: scan_thr, best_edge, best_lev and the dLev code are set as a
    // wait starts and hold through the wait (8 or 16 words) and the count after it (a count changes none of
    // them; in SCAN no write lands and the dLev loop is off), so at the count's last word the products of two
    // words before and their comparison, from flops, are this word's
    better = !tr_c.best_ok || better_q;

    // loops: on in ACQUIRE, AGC and MISSION; frozen in CAL, SCAN and FAIL; the host's enables once done
    pd_en = !freeze_i && ((tr_c.state == S_ACQ) || (tr_c.state == S_AGC) ||
                          ((tr_c.state == S_MISSION) && (!running || cdr_en_i)));
    dlev_en = !freeze_i && ((tr_c.state == S_ACQ) || (tr_c.state == S_AGC) ||
                            ((tr_c.state == S_MISSION) && (!running || dlev_en_i)));

    if (!freeze_i) begin
      if (tr_c.state != S_FAIL && !running) tr_d.tout = tr_c.tout - 1'b1;
      case (tr_c.state)
        S_CAL: begin
          if (tr_c.sub == SUB_ENTER) begin
            cal_start = 1'b1;
            tr_d.tout = TOUT_BITS'(CAL_TOUT - 2);
            tr_d.sub = SUB_WAIT;
          end else if (oc_done && !oc_cal) begin
            tr_d.state = S_ACQ;
            tr_d.sub = SUB_WIN;
            tr_d.ctle = CTLE_ACQ;
            tr_d.vga = VGA_ACQ;
            dlev_load = 1'b1;
            win_restart = 1'b1;
            tr_d.tout = TOUT_BITS'(ACQ_TOUT - 2);
          end else if (tout_due) begin
            tr_d.state = S_FAIL;                // cal_stop: the search stops, its codes kept
            tr_d.fail = 1'b1;
            tr_d.tout_flag[0] = 1'b1;
          end
        end

        S_ACQ: begin
          if (tr_c.sub == SUB_WAIT) begin
            if (wait_end) begin
              win_restart = 1'b1;
              tr_d.sub = SUB_WIN;
            end else begin
              tr_d.wcount = tr_c.wcount - 1'b1;
            end
          end else if (acq_exit) begin
            tr_d.state = S_AGC;                 // first CTLE code of the scan
            tr_d.sub = SUB_WAIT;
            tr_d.ctle = 3'd0;
            tr_d.dir = DIR_NONE;
            tr_d.wcount = WAIT_BITS'(SETTLE_WORDS - 2);
            tr_d.tout = TOUT_BITS'(SCAN_TOUT - 2);
          end else if (cdr_win_done && dm < DLEV_MIN_CODE && tr_c.vga != VGA_TOP) begin
            // under the no-signal floor: a code more gain, then the DCOC's settling wait
            tr_d.vga = tr_c.vga + 1'b1;
            tr_d.sub = SUB_WAIT;
            tr_d.wcount = WAIT_BITS'(W_VGA - 2);
          end
          if (tout_due && !acq_exit) begin
            tr_d.state = S_FAIL;
            tr_d.fail = 1'b1;
            tr_d.tout_flag[1] = 1'b1;
          end
        end

        S_AGC, S_MISSION: begin
          if (tr_c.sub == SUB_WAIT) begin
            if (wait_end) begin
              win_restart = 1'b1;
              tr_d.tries = '0;
              tr_d.sub = SUB_WIN;
            end else begin
              tr_d.wcount = tr_c.wcount - 1'b1;
            end
          end else if (tr_c.sub == SUB_WIN && cdr_win_done) begin
            if (!cdr_lock) begin
              tr_d.tries = tr_c.tries + 1'b1;
              // never settled: the pair is invalid
              next_pair = (tr_c.state == S_AGC) && (tr_c.tries == 4'(SETTLE_MAX_WINDOWS - 1));
            end else if (dm < AGC_LOW_CODE && tr_c.vga != VGA_TOP && tr_c.dir != DIR_DOWN) begin
              tr_d.vga = vga_up;
              tr_d.dir = DIR_UP;
              tr_d.sub = SUB_WAIT;
              tr_d.wcount = WAIT_BITS'(W_VGA - 2);
            end else if (dm > AGC_HIGH_CODE && tr_c.vga != 3'd0 && tr_c.dir != DIR_UP) begin
              tr_d.vga = vga_dn;
              tr_d.dir = DIR_DOWN;
              tr_d.sub = SUB_WAIT;
              tr_d.wcount = WAIT_BITS'(W_VGA - 2);
            end else if (tr_c.state == S_MISSION) begin
              if (dm < DLEV_RAIL_CODE && dm >= DLEV_MIN_CODE) begin
                tr_d.done = 1'b1;               // the final AGC ended on a valid pair: running
                tr_d.sub = SUB_COUNT;
              end                               // else no data level (or railed): the next window
            end else if (dm >= DLEV_RAIL_CODE || dm < DLEV_MIN_CODE) begin
              next_pair = 1'b1;                 // railed or under the no-signal floor: the pair is invalid
            end else begin
              // the scan starts from the locked window's means: PI code (ramped) and dLev
              pi_load = 1'b1;
              pi_load_code = cdr_mean;
              dlev_load = 1'b1;
              dlev_load_code = dm;
              tr_d.state = S_SCAN;
              tr_d.sub = SUB_WAIT;
              tr_d.scan_thr = dm;
              tr_d.seen = 1'b0;
              tr_d.data1 = 1'b0;
              tr_d.wcount = WAIT_BITS'(SCAN_ENTRY_WORDS - 2);
            end
          end
          tout_hit = tout_due && !running;
          if (running) begin
            if (train_i) begin
              tr_d.state = S_CAL;
              tr_d.sub = SUB_ENTER;
            end
          end
        end

        S_SCAN: begin
          if (tr_c.sub == SUB_WAIT) begin
            if (wait_end) begin
              tr_d.sub = SUB_COUNT;
              tr_d.wcount = WAIT_BITS'(SCAN_WORDS - 2);
            end else begin
              tr_d.wcount = tr_c.wcount - 1'b1;
            end
          end else begin
            tr_d.seen = seen_now;
            tr_d.data1 = data1_now;
            if (!wait_end) begin
              tr_d.wcount = tr_c.wcount - 1'b1;
            end else if (seen_now && tr_c.scan_thr != THR_ZERO_CODE) begin
              tr_d.scan_thr = tr_c.scan_thr - 1'b1;    // still data-1 samples below: one code down
              tr_d.seen = 1'b0;
              tr_d.data1 = 1'b0;
              tr_d.sub = SUB_WAIT;
              tr_d.wcount = WAIT_BITS'(SETTLE_WORDS - 2);
            end else if (!data1_now) begin
              next_pair = 1'b1;                 // no data-1 bit in the count: no score
            end else begin
              // edge = tr_c.scan_thr; score = edge_rel / lev_rel, compared cross-multiplied
              if (better) begin
                tr_d.best_ok = 1'b1;
                tr_d.best_ctle = tr_c.ctle;
                tr_d.best_vga = tr_c.vga;
                tr_d.best_edge = edge_rel;
                tr_d.best_lev = lev_rel;
              end
              if (tr_c.ctle == 3'd7) begin
                tr_d.state = S_MISSION;
                tr_d.ctle = better ? tr_c.ctle : tr_c.best_ctle;
                tr_d.vga = better ? tr_c.vga : tr_c.best_vga;
                tr_d.sub = SUB_WAIT;
                tr_d.dir = DIR_NONE;
                tr_d.wcount = WAIT_BITS'(W_VGA - 2);
                tr_d.tout = TOUT_BITS'(MIS_TOUT - 2);
              end else begin
                tr_d.state = S_AGC;
                tr_d.ctle = tr_c.ctle + 1'b1;
                tr_d.sub = SUB_WAIT;
                tr_d.dir = DIR_NONE;
                tr_d.wcount = WAIT_BITS'(SETTLE_WORDS - 2);
              end
            end
          end
          tout_hit = tout_due;
        end

        S_FAIL: begin
          if (train_i) begin
            tr_d.state = S_CAL;
            tr_d.sub = SUB_ENTER;
          end
        end

        default: begin
          tr_d.state = S_FAIL;
          tr_d.fail = 1'b1;
        end
      endcase

      // the pair of this CTLE code is invalid: the next code's AGC, or after code 7 the best pair's MISSION (or
      // FAIL with nopair when there is none)
      if (next_pair) begin
        tr_d.sub = SUB_WAIT;
        tr_d.dir = DIR_NONE;
        if (tr_c.ctle == 3'd7) begin
          tr_d.state = S_FAIL;
          if (tr_c.best_ok) tr_d.state = S_MISSION;
          tr_d.fail = !tr_c.best_ok;
          tr_d.nopair = !tr_c.best_ok;
          tr_d.ctle = tr_c.best_ok ? tr_c.best_ctle : tr_c.ctle;
          tr_d.vga = tr_c.best_ok ? tr_c.best_vga : tr_c.vga;
          tr_d.wcount = WAIT_BITS'(W_VGA - 2);
          tr_d.tout = TOUT_BITS'(MIS_TOUT - 2);
        end else begin
          tr_d.state = S_AGC;
          tr_d.ctle = tr_c.ctle + 1'b1;
          tr_d.wcount = WAIT_BITS'(SETTLE_WORDS - 2);
        end
      end

      // the time-outs of AGC and SCAN ([2]) and of MISSION's final AGC ([3]): FAIL, every code kept
      if (tout_hit) begin
        tr_d.state = S_FAIL;
        tr_d.fail = 1'b1;
        if (tr_c.state == S_MISSION) tr_d.tout_flag[3] = 1'b1;
        else                         tr_d.tout_flag[2] = 1'b1;
      end

      // a new training clears the status
      if (tr_d.state == S_CAL && tr_d.sub == SUB_ENTER && tr_c.state != S_CAL) begin
        tr_d.done = 1'b0;
        tr_d.fail = 1'b0;
        tr_d.nopair = 1'b0;
        tr_d.tout_flag = '0;
        tr_d.best_ok = 1'b0;
      end

      // the host's code writes, whole or not at all
      if (wr_i && wr_ok) begin
        case (wr_sel_i)
          3'd0: tr_d.ctle = wr_code3;
          3'd1: tr_d.vga = wr_code3;
          3'd2: pi_load = 1'b1;
          3'd3: begin
            dlev_load = 1'b1;
            dlev_load_code = wr_data_i;
          end
          default: trim_wr = 1'b1;
        endcase
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tr_q          <= '0;
      tr_q.state    <= S_CAL;
      tr_q.sub      <= SUB_ENTER;
      tr_q.dir      <= DIR_NONE;
      tr_q.ctle     <= CTLE_ACQ;
      tr_q.vga      <= VGA_ACQ;
      tr_q.scan_thr <= THR_ZERO_CODE;
    end else begin
      tr_q <= tr_d;
    end
  end

  // the score comparison, two words after its factors, and the thresholds' choice (copies, not states of the
  // sequencer)
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      new_x_best_q <= '0;
      best_x_new_q <= '0;
      better_q     <= 1'b0;
      thr_fix_q    <= 1'b0;
      thr_code_q   <= '0;
    end else begin
      new_x_best_q <= new_x_best;
      best_x_new_q <= best_x_new;
      better_q     <= new_x_best_q > best_x_new_q;
      thr_fix_q    <= thr_fix_next_o;
      thr_code_q   <= oc_cal_next ? THR_ZERO_CODE : tr_d.scan_thr;
    end
  end

  // ---------------- outputs
  assign thr_e_o = thr_fix_q ? thr_code_q : cdr_dlev;   // oc_cal ? 0 V code : S_SCAN ? scan_thr : dLev
  assign thr_o_o = thr_e_o;
  assign thr_fix_o = thr_fix_q;
  assign thr_fix_next_o = oc_cal_next || tr_d.state == S_SCAN;
  assign thr_code_o = thr_code_q;
  assign ctle_o = tr_q.ctle;
  assign vga_o = tr_q.vga;
  assign pi_o = cdr_pi;
  assign pi_gray_o = cdr_gray;
  assign trim_de_o = oc_de;
  assign trim_do_o = oc_do;
  assign trim_ee_o = oc_ee;
  assign trim_eo_o = oc_eo;
  assign cal_o = oc_cal;
  assign dlev_o = cdr_dlev;
  assign state_o = tr_q.state;
  assign busy_o = (tr_q.state != S_FAIL) && !((tr_q.state == S_MISSION) && (tr_q.sub == SUB_COUNT));
  assign done_o = tr_q.done;
  assign fail_o = tr_q.fail;
  assign timeout_o = tr_q.tout_flag;
  assign nopair_o = tr_q.nopair;
  assign cal_fail_o = oc_fail;
  assign lock_o = cdr_lock;
  assign pi_mean_o = cdr_mean;
  assign pi_spread_o = cdr_spread;
  assign wr_refused_o = tr_q.refused;

endmodule
