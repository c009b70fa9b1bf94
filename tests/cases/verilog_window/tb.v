`timescale 1ns/1ps
module tb;
  reg a = 0;
  wire y;
  integer high, low;
  reg moved;

  wi_dlyflt_1 dut (.Y(y), .A(a));

  always @(y) moved = 1;

  // pulses away from rest, one picosecond wider each time, each followed by 4 ns at rest; the least that moves Y
  task sweep(input rest, output integer least);
    integer width;
    begin
      least = 0;
      a = rest;
      #5;
      for (width = 200; width <= 1000 && least == 0; width = width + 1) begin
        moved = 0;
        a = !rest;
        #(width / 1000.0) a = rest;
        #4;
        if (moved) least = width;
      end
    end
  endtask

  initial begin
    sweep(0, high);
    sweep(1, low);
    $display("window high %0d low %0d", high, low);
    $finish;
  end
endmodule
