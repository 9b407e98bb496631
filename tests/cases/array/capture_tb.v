// Register file data capture testbench
`timescale 1ns/1ps
`ifndef ARRAY
`define ARRAY exlatch_array_d2
`endif

module capture_bench;
  reg CLK, WE;
  reg [2:0] WA, RA;
  reg [7:0] D;
  wire [7:0] Q;
  integer failures, word;

  `ARRAY array (.CLK(CLK), .WE(WE), .WA(WA), .RA(RA), .D(D), .Q(Q));

  // 10 ns clock, rising at 5 ns
  initial CLK = 0;
  always #5 CLK = ~CLK;

  // word contents before the captures, different from every data value below
  function [7:0] known(input [2:0] address);
    known = 8'h11 * address + 8'h01;
  endfunction

  // write one word at the next rising edge, setting the inputs 1 ns into the low phase
  task write(input [2:0] address, input [7:0] value);
    begin
      @(negedge CLK);
      #1 WE = 1; WA = address; D = value;
      @(posedge CLK);
    end
  endtask

  // write at the next rising edge, then change every input 50 ps after it
  task capture(input [2:0] address, input [7:0] value, input [2:0] other, input [7:0] late);
    begin
      write(address, value);
      #0.05 WE = 0; WA = other; D = late;
      $display("%0.3f ns: wrote %h to word %0d, then D = %h, WA = %0d, WE = 0",
               $realtime, value, address, late, other);
      @(negedge CLK);
    end
  endtask

  // read one word in the low phase and compare it exactly
  task check(input [2:0] address, input [7:0] value);
    begin
      @(negedge CLK);
      RA = address;
      #2;
      if (Q !== value) begin
        $display("FAIL %0.3f ns: word %0d reads %h, expected %h", $realtime, address, Q, value);
        failures = failures + 1;
      end else
        $display("%0.3f ns: word %0d reads %h", $realtime, address, Q);
    end
  endtask

  initial begin
    failures = 0;
    WE = 0; WA = 0; RA = 0; D = 0;

    // set every word to a known value
    for (word = 0; word < 8; word = word + 1)
      write(word, known(word));
    @(negedge CLK);
    #1 WE = 0;
    for (word = 0; word < 8; word = word + 1)
      check(word, known(word));

    // capture two words, each against a late change of every bit
    capture(2, 8'h5a, 5, 8'ha5);
    check(2, 8'h5a);
    check(5, known(5));
    capture(6, 8'hc3, 1, 8'h3c);
    check(6, 8'hc3);
    check(1, known(1));

    if (failures == 0)
      $display("PASS data capture at the rising edge of CLK");
    else
      $display("%0d failures", failures);
    $finish;
  end
endmodule
