// Clock gate and driver testbench
`timescale 1ns/1ps
module periphery_bench;
  reg clock, enable, data, output_enable, output_enable_n, word;
  wire gated, read, line, line_n;
  integer failures;

  exl_wcgate_1 gate (.CLK(clock), .EN(enable), .GCLK(gated));
  exl_rdrv_1 driver (.A(data), .OE(output_enable), .OE_N(output_enable_n), .Z(read));
  exl_wldrv_1 word_driver (.A(word), .W(line), .W_N(line_n));

  // compare one output, exactly, and report it
  task check(input [8*40:1] label, input actual, input expected);
    if (actual === expected)
      $display("ok %0s = %b", label, actual);
    else begin
      $display("FAIL %0s = %b, expected %b", label, actual, expected);
      failures = failures + 1;
    end
  endtask

  initial begin
    failures = 0;
    clock = 0; enable = 0; data = 0; output_enable = 1; output_enable_n = 0; word = 0;

    // enable before the pulse passes it
    #5 enable = 1;
    #5 clock = 1;
    #2 check("GCLK with EN set before CLK rose", gated, 1'b1);

    // drop EN inside the pulse, GCLK holds to the end of it
    #1 enable = 0;
    #1 check("GCLK after EN fell with CLK high", gated, 1'b1);
    #1 clock = 0;
    #1 check("GCLK after CLK fell", gated, 1'b0);

    // raise EN inside the pulse, GCLK stays low until the next one
    #3 clock = 1;
    #2 enable = 1;
    #1 check("GCLK after EN rose with CLK high", gated, 1'b0);
    #2 clock = 0;
    #1 check("GCLK with CLK low", gated, 1'b0);
    #4 clock = 1;
    #1 check("GCLK on the next pulse", gated, 1'b1);

    // unknown EN or CLK
    #2 clock = 0;
    #1 enable = 1'bx;
    #1 check("GCLK with CLK low and EN x", gated, 1'b0);
    #1 clock = 1;
    #1 check("GCLK after CLK rose on EN x", gated, 1'bx);
    #1 clock = 0; enable = 0;
    #1 clock = 1'bx;
    #1 check("GCLK with CLK x on a latched 0", gated, 1'b0);
    #1 enable = 1;
    #1 check("GCLK with CLK x and EN changed", gated, 1'bx);

    // read driver on and off
    #5 check("Z with A low", read, 1'b1);
    #1 data = 1;
    #1 check("Z with A high", read, 1'b0);
    #1 output_enable = 0; output_enable_n = 1;
    #1 check("Z with OE 0 and OE_N 1", read, 1'bz);
    #1 output_enable_n = 0;
    #1 check("Z with OE and OE_N low", read, 1'bx);
    #1 output_enable = 1; output_enable_n = 1;
    #1 check("Z with OE and OE_N high", read, 1'bx);
    #1 output_enable_n = 1'bz;
    #1 check("Z with OE_N floating", read, 1'bx);
    #1 output_enable_n = 0; data = 1'bz;
    #1 check("Z with A floating", read, 1'bx);

    // word-line driver
    #1 word = 1;
    #1 check("W with A high", line, 1'b1);
    check("W_N with A high", line_n, 1'b0);
    #1 word = 0;
    #1 check("W with A low", line, 1'b0);
    check("W_N with A low", line_n, 1'b1);
    #1 word = 1'bz;
    #1 check("W with A floating", line, 1'bx);
    check("W_N with A floating", line_n, 1'bx);

    $display("%0d failures", failures);
    $finish;
  end
endmodule
