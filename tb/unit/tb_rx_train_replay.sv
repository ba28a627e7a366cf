// tb_rx_train_replay: replays recorded words into rx_train and prints its outputs each word, for
// tb/unit/replay.py to compare with model/train.py word by word (the same decisions on the same bits).
// Stimulus file, one word a line (hex): d e freeze train cdr_en dlev_en wr wr_sel wr_data.
// Output line per word, sampled before the word's clock edge, in the order of Trainer.OUTPUT_NAMES.
`timescale 1ns / 1ps
module tb_rx_train_replay;
  parameter string STIM = "stim.txt";
  parameter string OUT  = "rtl_out.txt";
  parameter int unsigned W_VGA = 2048;
  parameter int unsigned CAL_DECISIONS = 256;

  logic        clk = 1'b0, rst_ni = 1'b0;
  logic [15:0] d, e;
  logic        freeze, train, cdr_en, dlev_en, wr;
  logic [2:0]  wr_sel;
  logic [5:0]  wr_data;
  logic [2:0]  ctle, vga, state;
  logic [5:0]  pi, pi_gray, thr_e, thr_o, trim_de, trim_do, trim_ee, trim_eo, dlev, pi_mean, pi_spread;
  logic        cal, busy, done, fail, nopair, lock, wr_refused;
  logic [3:0]  timeout, cal_fail;

  rx_train #(.W_VGA(W_VGA), .CAL_DECISIONS(CAL_DECISIONS)) dut (
    .clk_i(clk), .rst_ni, .freeze_i(freeze), .d_i(d), .e_i(e), .train_i(train), .cdr_en_i(cdr_en),
    .dlev_en_i(dlev_en), .wr_i(wr), .wr_sel_i(wr_sel), .wr_data_i(wr_data),
    .ctle_o(ctle), .vga_o(vga), .pi_o(pi), .pi_gray_o(pi_gray), .thr_e_o(thr_e), .thr_o_o(thr_o),
    .trim_de_o(trim_de), .trim_do_o(trim_do), .trim_ee_o(trim_ee), .trim_eo_o(trim_eo), .cal_o(cal),
    .dlev_o(dlev), .state_o(state), .busy_o(busy), .done_o(done), .fail_o(fail), .timeout_o(timeout),
    .nopair_o(nopair), .cal_fail_o(cal_fail), .lock_o(lock), .pi_mean_o(pi_mean),
    .pi_spread_o(pi_spread), .wr_refused_o(wr_refused)
  );

  always #4 clk = ~clk;

  int fin, fout, n, words;
  logic [31:0] v [9];
  initial begin
    fin  = $fopen(STIM, "r");
    fout = $fopen(OUT, "w");
    if (fin == 0 || fout == 0) begin
      $display("error: cannot open %s or %s", STIM, OUT);
      $finish(1);
    end
    {d, e, freeze, train, cdr_en, dlev_en, wr, wr_sel, wr_data} = '0;
    repeat (3) @(negedge clk);
    rst_ni = 1'b1;
    words = 0;
    while (!$feof(fin)) begin
      n = $fscanf(fin, "%h %h %h %h %h %h %h %h %h\n", v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], v[8]);
      if (n != 9) break;
      d = v[0][15:0]; e = v[1][15:0]; freeze = v[2][0]; train = v[3][0]; cdr_en = v[4][0];
      dlev_en = v[5][0]; wr = v[6][0]; wr_sel = v[7][2:0]; wr_data = v[8][5:0];
      #1;
      $fdisplay(fout, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                ctle, vga, pi, pi_gray, thr_e, thr_o, trim_de, trim_do, trim_ee, trim_eo, cal, dlev, state,
                busy, done, fail, timeout, nopair, cal_fail, lock, pi_mean, pi_spread, wr_refused);
      @(negedge clk);
      words++;
    end
    $display("info: replayed %0d words", words);
    $fclose(fin);
    $fclose(fout);
    $finish;
  end
endmodule
