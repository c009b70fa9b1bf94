`timescale 1ns/1ps
module tb;
  reg a = 0;
  wire y;
  realtime rose, fell, y_rose, y_fell;

  wi_dlyflt_1 dut (.Y(y), .A(a));

  always @(posedge y) y_rose = $realtime;
  always @(negedge y) y_fell = $realtime;

  // one high pulse of 1 ns, well past the window
  initial begin
    #5 a = 1;
    rose = $realtime;
    #1 a = 0;
    fell = $realtime;
    #5;
    $display("delay rise %0d fall %0d", $rtoi((y_rose - rose) * 1000 + 0.5), $rtoi((y_fell - fell) * 1000 + 0.5));
    $finish;
  end
endmodule
