// tb_rx_logic: the logic bench's top (not synthesised). It stands for the lane around rx_logic:
//  - the clocks: a free 500 MHz clock gated by clkbuf's enable (ck_run | !idle), retimed on its low phase so
//    that it stops and restarts without a runt, into a static down-counter divider, so clk250 and clk125 rise
//    together and keep their state while stopped (clkdiv);
//  - the demux: lane_word ({e16, d16}, written by the bench once a word) leaves as two beats of d8 and e8,
//    changing on clk250's falling edge, the earlier beat captured on the clk250 edge that coincides with
//    clk125's, so the word rx_deser forms is lane_word with its bit 0 the earliest;
//  - probe: the codes the logic drives and what the bench records, packed so that the bench reads them
//    with one access a word.
`timescale 1ns / 1ps
module tb_rx_logic #(
  parameter int unsigned W_VGA         = 2048,
  parameter int unsigned CAL_DECISIONS = 256
) ();

  // driven by the bench
  logic        rst_n     = 1'b0;
  logic        idle      = 1'b0;
  logic [31:0] lane_word = '0;     // the next word: {e[15:0], d[15:0]}
  logic [4:0]  reg_addr  = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we    = 1'b0;

  // ------------------------------------------------------------------------------------------- clocks
  logic       clk_free = 1'b0;     // 500 MHz
  logic       gate_en_q = 1'b1;
  logic       clk500;
  logic [1:0] div_q = 2'b00;
  logic       clk250, clk125, ck_run;

  always #1 clk_free = ~clk_free;

  always @(negedge clk_free) gate_en_q <= ck_run | !idle;   // clkbuf's gate, retimed on the low phase

  assign clk500 = clk_free & gate_en_q;

  // down-counter: 00 -> 11 makes clk250 and clk125 rise together
  logic [15:0] d_cur = '0, e_cur = '0;
  logic [7:0]  d8 = '0, e8 = '0;

  always @(posedge clk500) begin
    div_q <= div_q - 2'b01;
    if (div_q == 2'b11) begin          // clk250 falls, clk125 high: the word's later beat
      d8 <= d_cur[15:8];
      e8 <= e_cur[15:8];
    end else if (div_q == 2'b01) begin // clk250 falls, clk125 low: the next word's earlier beat
      d_cur <= lane_word[15:0];
      e_cur <= lane_word[31:16];
      d8    <= lane_word[7:0];
      e8    <= lane_word[23:16];
    end
  end

  assign clk250 = div_q[0];
  assign clk125 = div_q[1];

  // ------------------------------------------------------------------------------------------- the logic
  logic [15:0] word, status, reg_rdata;
  logic [2:0]  ctle, vga;
  logic [5:0]  pi, thr_e, thr_o, trim_de, trim_do, trim_ee, trim_eo;
  logic        cal;

  rx_logic #(
    .W_VGA         (W_VGA),
    .CAL_DECISIONS (CAL_DECISIONS)
  ) u_dut (
    .clk250    (clk250),
    .clk125    (clk125),
    .rst_n     (rst_n),
    .idle      (idle),
    .d8        (d8),
    .e8        (e8),
    .word      (word),
    .ck_run    (ck_run),
    .ctle      (ctle),
    .vga       (vga),
    .pi        (pi),
    .thr_e     (thr_e),
    .thr_o     (thr_o),
    .trim_de   (trim_de),
    .trim_do   (trim_do),
    .trim_ee   (trim_ee),
    .trim_eo   (trim_eo),
    .cal       (cal),
    .status    (status),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_rdata (reg_rdata)
  );

  // ------------------------------------------------------------------------------------------- probe
  // [2:0] ctle [5:3] vga [11:6] pi (Gray) [17:12] thr_e [23:18] thr_o [47:24] trims de do ee eo
  // [48] cal [49] ck_run [65:50] status [68:66] training state [74:69] dLev code [90:75] word
  logic [90:0] probe;
  assign probe = {word, u_dut.dlev, u_dut.state, status, ck_run, cal,
                  trim_eo, trim_ee, trim_do, trim_de, thr_o, thr_e, pi, vga, ctle};

endmodule
