`timescale 1ns/1ps
module tb;
  reg a = 0;
  wire y;
  integer width, high, low;
  reg moved;

  wi_dlyflt_1 dut (.Y(y), .A(a));

  always @(y) moved = 1;

  initial begin
    high = 0;
    low = 0;
    #5;

    // high pulses from 0, one picosecond wider each time, each followed by 4 ns at rest
    for (width = 200; width <= 1000 && high == 0; width = width + 1) begin
      moved = 0;
      a = 1;
      #(width / 1000.0) a = 0;
      #4;
      if (moved) high = width;
    end

    a = 1;
    #5;

    // low pulses from 1
    for (width = 200; width <= 1000 && low == 0; width = width + 1) begin
      moved = 0;
      a = 0;
      #(width / 1000.0) a = 1;
      #4;
      if (moved) low = width;
    end

    $display("window high %0d low %0d", high, low);
    $finish;
  end
endmodule
