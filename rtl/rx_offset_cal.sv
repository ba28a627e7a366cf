// rx_offset_cal: slicer offset calibration, a 6-step successive approximation on the four offset-binary trims
// at once, with the slicers' inputs shorted (cal_o high). Word-level contract: the training contract page,
// "CAL". Per step: the trial bit set, SETTLE_WORDS words for the lane's latency, then the slicer's 1
// decisions counted over N_DECISIONS (8 a word: even bits of a stream from the even slicer, odd bits from the
// odd one); the bit is kept when 2 ones > N_DECISIONS. A trim ending at code 0 or 63 sets its cal_fail bit
// and is kept. model/offset_cal.py (OffsetCal) holds the same registers.
module rx_offset_cal #(
  parameter int unsigned N_DECISIONS  = 256,   // decisions a step (LR3: the slicer_offset row uses 1)
  parameter int unsigned SETTLE_WORDS = 8      // words from a trim change to the first counted word
) (
  input  logic        clk_i,          // clk125
  input  logic        rst_ni,
  input  logic        freeze_i,       // idle: hold everything
  input  logic        start_i,        // start a search (ignored while one runs)
  input  logic [15:0] d_i,            // data word, bit 0 earliest, even bits from the even slicer
  input  logic [15:0] e_i,            // error word, same order
  input  logic        wr_i,           // write one trim (ignored while a search runs)
  input  logic [1:0]  wr_sel_i,       // 0 de, 1 do, 2 ee, 3 eo
  input  logic [5:0]  wr_code_i,
  output logic        cal_o,          // a search runs: slicer inputs shorted
  output logic        done_o,         // the last search ended
  output logic [5:0]  trim_de_o,      // offset-binary, 32 = none
  output logic [5:0]  trim_do_o,
  output logic [5:0]  trim_ee_o,
  output logic [5:0]  trim_eo_o,
  output logic [3:0]  cal_fail_o      // [0] de [1] do [2] ee [3] eo ended at code 0 or 63
);

  localparam int unsigned NSLICERS     = 4;
  localparam int unsigned TRIM_NONE    = 32;
  localparam int unsigned COUNT_WORDS  = (N_DECISIONS + 7) / 8;               // words counted a step
  localparam int unsigned LAST_BITS    = N_DECISIONS - 8 * (COUNT_WORDS - 1); // decisions in the last word
  localparam int unsigned STEP_WORDS   = SETTLE_WORDS + COUNT_WORDS;
  localparam int unsigned WCNT_BITS    = $clog2(STEP_WORDS + 1);
  localparam int unsigned ONES_BITS    = $clog2(N_DECISIONS + 1);
  localparam logic [15:0] LAST_PAIRS   = 16'hFFFF >> (16 - 2 * LAST_BITS);   // bit pairs of the last word's decisions

  // ---------------- registers: one packed struct, so that a clock edge is one change for the logic below
  typedef struct packed {
    logic                                busy;    // a search runs (cal_o)
    logic [2:0]                          bit_k;   // bit under trial, 5 .. 0
    logic [WCNT_BITS-1:0]                wcnt;    // words into the step
    logic [NSLICERS-1:0][5:0]            trim;    // de, do, ee, eo: trial code during a step
    logic [NSLICERS-1:0][ONES_BITS-1:0]  ones;    // 1 decisions counted in this step
    logic                                done;
    logic [NSLICERS-1:0]                 fail;
  } cal_t;

  cal_t        cal_q, cal_d;
  cal_t        cal_c;        // the block's whole copies of its inputs (read once, whole)
  logic [15:0] din, ein;

  logic        last_word;
  logic [15:0] pairs, pa, pb, pc, pd;
  logic [5:0]  trial;
  logic [NSLICERS-1:0][3:0] ones_word;
  logic [NSLICERS-1:0][5:0]           trim_n;   // loop results, copied into cal_d whole
  logic [NSLICERS-1:0][ONES_BITS-1:0] ones_n;
  logic [NSLICERS-1:0]                fail_n;
  logic [NSLICERS-1:0][5:0]           trim_c;   // the struct's arrays as plain ones, for indexing
  logic [NSLICERS-1:0][ONES_BITS-1:0] ones_c;

  always_comb begin
    cal_c = cal_q;
    din = d_i;
    ein = e_i;
    cal_d = cal_c;
    last_word = (cal_c.wcnt == WCNT_BITS'(STEP_WORDS - 1));
    pairs = last_word ? LAST_PAIRS : 16'hFFFF;
    ones_word = '0;
    trial = '0;
    trim_c = cal_c.trim;
    ones_c = cal_c.ones;
    trim_n = trim_c;
    ones_n = ones_c;
    fail_n = '0;
    pa = '0;
    pb = '0;
    pc = '0;
    pd = '0;
    if (!freeze_i) begin
      if (!cal_c.busy) begin
        if (start_i) begin
          cal_d.busy = 1'b1;
          cal_d.bit_k = 3'd5;
          cal_d.wcnt = '0;
          cal_d.done = 1'b0;
          cal_d.fail = '0;
          cal_d.trim = {NSLICERS{6'(TRIM_NONE)}};            // first trial: bit 5 alone
          cal_d.ones = '0;
        end else if (wr_i) begin
          case (wr_sel_i)
            2'd0:    cal_d.trim[0] = wr_code_i;
            2'd1:    cal_d.trim[1] = wr_code_i;
            2'd2:    cal_d.trim[2] = wr_code_i;
            default: cal_d.trim[3] = wr_code_i;
          endcase
        end
      end else begin
        // each slicer's 1 decisions this word (adder trees): de the even data bits, do the odd ones,
        // ee and eo the same of the error word
        pa = din & pairs & 16'h5555;
        pb = din & pairs & 16'hAAAA;
        pc = ein & pairs & 16'h5555;
        pd = ein & pairs & 16'hAAAA;
        pa = (pa & 16'h5555) + ((pa >> 1) & 16'h5555);
        pb = (pb & 16'h5555) + ((pb >> 1) & 16'h5555);
        pc = (pc & 16'h5555) + ((pc >> 1) & 16'h5555);
        pd = (pd & 16'h5555) + ((pd >> 1) & 16'h5555);
        pa = (pa & 16'h3333) + ((pa >> 2) & 16'h3333);
        pb = (pb & 16'h3333) + ((pb >> 2) & 16'h3333);
        pc = (pc & 16'h3333) + ((pc >> 2) & 16'h3333);
        pd = (pd & 16'h3333) + ((pd >> 2) & 16'h3333);
        pa = (pa & 16'h0F0F) + ((pa >> 4) & 16'h0F0F);
        pb = (pb & 16'h0F0F) + ((pb >> 4) & 16'h0F0F);
        pc = (pc & 16'h0F0F) + ((pc >> 4) & 16'h0F0F);
        pd = (pd & 16'h0F0F) + ((pd >> 4) & 16'h0F0F);
        pa = (pa & 16'h00FF) + ((pa >> 8) & 16'h00FF);
        pb = (pb & 16'h00FF) + ((pb >> 8) & 16'h00FF);
        pc = (pc & 16'h00FF) + ((pc >> 8) & 16'h00FF);
        pd = (pd & 16'h00FF) + ((pd >> 8) & 16'h00FF);
        ones_word = {pd[3:0], pc[3:0], pb[3:0], pa[3:0]};
        cal_d.wcnt = cal_c.wcnt + 1'b1;
        if (cal_c.wcnt >= WCNT_BITS'(SETTLE_WORDS)) begin
          for (int s = 0; s < NSLICERS; s++) begin
            ones_n[s] = ones_c[s] + ONES_BITS'(ones_word[s]);
          end
          cal_d.ones = ones_n;
        end
        if (last_word) begin
          // decide this bit, then try the next one (or end)
          for (int s = 0; s < NSLICERS; s++) begin
            trial = trim_c[s];
            if (!(2 * (int'(ones_c[s]) + int'(ones_word[s])) > int'(N_DECISIONS))) begin
              trial = trial & ~(6'd1 << cal_c.bit_k);         // mostly 0: the threshold is above 0 V
            end
            if (cal_c.bit_k != 3'd0) begin
              trial = trial | (6'd1 << (cal_c.bit_k - 3'd1)); // next trial bit
            end
            trim_n[s] = trial;
            fail_n[s] = (trial == 6'd0) || (trial == 6'd63);
          end
          cal_d.trim = trim_n;
          cal_d.fail = fail_n;
          cal_d.ones = '0;
          cal_d.wcnt = '0;
          if (cal_c.bit_k == 3'd0) begin
            cal_d.busy = 1'b0;
            cal_d.done = 1'b1;
          end else begin
            cal_d.fail = '0;
            cal_d.bit_k = cal_c.bit_k - 3'd1;
          end
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cal_q      <= '0;
      cal_q.trim <= {NSLICERS{6'(TRIM_NONE)}};
    end else begin
      cal_q <= cal_d;
    end
  end

  assign cal_o      = cal_q.busy;
  assign done_o     = cal_q.done;
  assign trim_de_o  = cal_q.trim[0];
  assign trim_do_o  = cal_q.trim[1];
  assign trim_ee_o  = cal_q.trim[2];
  assign trim_eo_o  = cal_q.trim[3];
  assign cal_fail_o = cal_q.fail;

endmodule
