// Bit model testbench
`timescale 1ns/1ps
module bit_bench;
  reg data, line, line_n;
  wire stored_n;
  integer failures;

  exl_gglatch_d2_1 bit_cell (.D(data), .W(line), .W_N(line_n), .Q_N(stored_n));

  // compare the stored value, exactly, and report it
  task check(input [8*48:1] label, input expected);
    if (stored_n === ~expected)
      $display("ok %0s = %b", label, ~stored_n);
    else begin
      $display("FAIL %0s = %b, expected %b", label, ~stored_n, expected);
      failures = failures + 1;
    end
  endtask

  initial begin
    failures = 0;
    data = 0; line = 0; line_n = 1;

    // write 1, close, change D
    #1 data = 1;
    #1 line = 1; line_n = 0;
    #1 check("open with D 1", 1'b1);
    #1 line_n = 1;
    #1 check("W and W_N high, same data", 1'b1);
    #1 line = 0;
    #1 data = 0;
    #1 check("closed, D 0", 1'b1);

    // the pair not complementary with other data
    #1 line = 1;
    #1 check("W and W_N high, other data", 1'bx);
    #1 line_n = 0;
    #1 check("open again with D 0", 1'b0);
    #1 line = 0;
    #1 data = 1;
    #1 check("W and W_N low, other data", 1'bx);
    #1 line_n = 1; data = 0;
    #1 line_n = 0; line = 1;
    #1 line = 0; line_n = 1;
    #1 check("closed after a write of 0", 1'b0);

    // an unknown word line with the same data keeps the value
    #1 line = 1'bx;
    #1 check("W unknown, same data", 1'b0);
    #1 data = 1;
    #1 check("W unknown, other data", 1'bx);

    $display("%0d failures", failures);
    $finish;
  end
endmodule
