// tb_prbs7: rx_prbs7 on words read from a file (plain Icarus, for tests/test_logic_rtl.py). The checker takes
// the words of prbs7_words.hex (16 bits a line, bit 0 the earliest) with chk_en high from the first word; the
// generator runs alongside. Prints each generated word and the error count at the end.
`timescale 1ns / 1ps
module tb_prbs7;
  localparam int unsigned MaxWords = 4096;
  logic        clk = 1'b0, rst_n = 1'b0, chk_en = 1'b0;
  logic [15:0] words [MaxWords];
  logic [15:0] chk_word = '0, gen_word, count;
  logic        err_word;
  int unsigned n_words;

  always #4 clk = ~clk;

  rx_prbs7 u_dut (
    .clk_i (clk), .rst_ni (rst_n), .gen_en_i (rst_n), .gen_word_o (gen_word),
    .chk_en_i (chk_en), .chk_clear_i (1'b0), .chk_word_i (chk_word), .err_count_o (count),
    .err_word_o (err_word)
  );

  initial begin
    if (!$value$plusargs("n=%d", n_words)) n_words = 0;
    $readmemh("prbs7_words.hex", words, 0, n_words - 1);
    repeat (2) @(negedge clk);
    rst_n  = 1'b1;
    chk_en = 1'b1;
    for (int i = 0; i < n_words; i++) begin
      chk_word = words[i];
      @(negedge clk);
      $display("gen %04h", gen_word);
    end
    chk_en = 1'b0;
    @(negedge clk);
    $display("count %0d", count);
    $finish;
  end
endmodule
