* sweep cycle whose output does not move, so its clock-to-output measure fails
vclk clk 0 pwl(0 0 1n 0 1.031n 1.2 3n 1.2 3.031n 0 5n 0 5.031n 1.2)
vq q 0 pwl(0 0 1.2n 0 1.25n 1.2 3.2n 1.2 3.25n 0)
.control
set num_threads=1
tran 1p 7n
meas tran d0 trig v(clk) val=0.6 rise=1 td=0.999n targ v(q) val=0.6 rise=1 td=0.999n
meas tran y0 find v(q) at=2.998n
echo "CYCLE 0 $&d0 $&y0"
meas tran d1 trig v(clk) val=0.6 rise=1 td=4.999n targ v(q) val=0.6 rise=1 td=4.999n
meas tran y1 find v(q) at=6.998n
echo "CYCLE 1 $&d1 $&y1"
.endc
.end
