// tb_reset: a plain Icarus run (no cocotb) of rx_logic's reset. The clocks run (clk125 rising with clk250),
// every input sits at 0 and rst_n is held low for 32 words; then every output bit that is not 0 or 1 is
// counted, once at the end of the reset and once 8 words after its release, and the larger count is printed
// as `reset_unknown_outputs = N` (the specification's row reset_unknown).
`timescale 1ns / 1ps
module tb_reset;
  localparam int unsigned ResetWords = 32;
  localparam int unsigned AfterWords = 8;
  localparam int unsigned WordNs     = 8;

  logic clk250 = 1'b0, clk125 = 1'b0;
  logic rst_n = 1'b0;

  always #2 clk250 = ~clk250;
  always @(posedge clk250) clk125 = ~clk125;   // rises with every other clk250 rising edge

  logic [15:0] word, status, reg_rdata;
  logic        ck_run, cal;
  logic [2:0]  ctle, vga;
  logic [5:0]  pi, thr_e, thr_o, trim_de, trim_do, trim_ee, trim_eo;

  rx_logic u_dut (
    .clk250 (clk250), .clk125 (clk125), .rst_n (rst_n), .idle (1'b0), .d8 (8'h00), .e8 (8'h00),
    .word (word), .ck_run (ck_run), .ctle (ctle), .vga (vga), .pi (pi), .thr_e (thr_e), .thr_o (thr_o),
    .trim_de (trim_de), .trim_do (trim_do), .trim_ee (trim_ee), .trim_eo (trim_eo), .cal (cal),
    .status (status), .reg_addr (5'd0), .reg_wdata (16'h0000), .reg_we (1'b0), .reg_rdata (reg_rdata)
  );

  logic [97:0] outs;
  assign outs = {word, ck_run, ctle, vga, pi, thr_e, thr_o, trim_de, trim_do, trim_ee, trim_eo, cal, status,
                 reg_rdata};

  function automatic int unsigned unknown_bits(logic [97:0] v);
    int unsigned n = 0;
    for (int i = 0; i < 98; i++) begin
      if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    end
    return n;
  endfunction

  int unsigned in_reset, after_reset;
  initial begin
    #(ResetWords * WordNs);
    in_reset = unknown_bits(outs);
    @(negedge clk125) rst_n = 1'b1;
    #(AfterWords * WordNs);
    after_reset = unknown_bits(outs);
    $display("info: unknown output bits at the end of reset %0d, %0d words after it %0d", in_reset,
             AfterWords, after_reset);
    $display("reset_unknown_outputs = %0d", (in_reset > after_reset) ? in_reset : after_reset);
    $finish;
  end
endmodule
