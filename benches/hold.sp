hold bench for wi_detff_1
* hold: clock stopped 2 ms at either level with either stored value, every gate-driving net judged
* written by benches/make_hold.py from the switch-level model of the schematic; do not edit
vsupply VDD 0 {vdd}
vground VSS 0 0
* case 1: CLK stopped at 0, stored 0
vclk1 clk1 0 pwl(0 '0*vdd' 1000.0000n '0*vdd' 1000.1000n '1*vdd' 2000.0000n '1*vdd' 2000.1000n '0*vdd' 3000.0000n '0*vdd' 3000.1000n '1*vdd' 4000.0000n '1*vdd' 4000.1000n '0*vdd' 5000.0000n '0*vdd' 5000.1000n '1*vdd' 6000.0000n '1*vdd' 6000.1000n '0*vdd' 7000.0000n '0*vdd' 7000.1000n '1*vdd' 8000.0000n '1*vdd' 8000.1000n '0*vdd' 9000.0000n '0*vdd' 9000.1000n '1*vdd' 10000.0000n '1*vdd' 10000.1000n '0*vdd' 11000.0000n '0*vdd' 11000.1000n '1*vdd' 12000.0000n '1*vdd' 12000.1000n '0*vdd' 13000.0000n '0*vdd' 13000.1000n '1*vdd' 14000.0000n '1*vdd' 14000.1000n '0*vdd' 15000.0000n '0*vdd' 15000.1000n '1*vdd' 16000.0000n '1*vdd' 16000.1000n '0*vdd' 17000.0000n '0*vdd' 17000.1000n '1*vdd' 18000.0000n '1*vdd' 18000.1000n '0*vdd' 19000.0000n '0*vdd' 19000.1000n '1*vdd' 20000.0000n '1*vdd' 20000.1000n '0*vdd')
vd1 d1 0 pwl(0 '0*vdd' 500.0000n '0*vdd' 500.1000n '1*vdd' 1500.0000n '1*vdd' 1500.1000n '0*vdd' 2500.0000n '0*vdd' 2500.1000n '1*vdd' 3500.0000n '1*vdd' 3500.1000n '0*vdd' 4500.0000n '0*vdd' 4500.1000n '1*vdd' 5500.0000n '1*vdd' 5500.1000n '0*vdd' 6500.0000n '0*vdd' 6500.1000n '1*vdd' 7500.0000n '1*vdd' 7500.1000n '0*vdd' 8500.0000n '0*vdd' 8500.1000n '1*vdd' 9500.0000n '1*vdd' 9500.1000n '0*vdd' 10500.0000n '0*vdd' 10500.1000n '1*vdd' 11500.0000n '1*vdd' 11500.1000n '0*vdd' 12500.0000n '0*vdd' 12500.1000n '1*vdd' 13500.0000n '1*vdd' 13500.1000n '0*vdd' 14500.0000n '0*vdd' 14500.1000n '1*vdd' 15500.0000n '1*vdd' 15500.1000n '0*vdd' 16500.0000n '0*vdd' 16500.1000n '1*vdd' 17500.0000n '1*vdd' 17500.1000n '0*vdd' 18500.0000n '0*vdd' 18500.1000n '1*vdd' 19500.0000n '1*vdd' 19500.1000n '0*vdd' 20500.0000n '0*vdd' 20500.1000n '1*vdd')
xdut1 clk1 d1 q1 VDD VSS wi_detff_1
* case 2: CLK stopped at 0, stored 1
vclk2 clk2 0 pwl(0 '0*vdd' 1000.0000n '0*vdd' 1000.1000n '1*vdd' 2000.0000n '1*vdd' 2000.1000n '0*vdd' 3000.0000n '0*vdd' 3000.1000n '1*vdd' 4000.0000n '1*vdd' 4000.1000n '0*vdd' 5000.0000n '0*vdd' 5000.1000n '1*vdd' 6000.0000n '1*vdd' 6000.1000n '0*vdd' 7000.0000n '0*vdd' 7000.1000n '1*vdd' 8000.0000n '1*vdd' 8000.1000n '0*vdd' 9000.0000n '0*vdd' 9000.1000n '1*vdd' 10000.0000n '1*vdd' 10000.1000n '0*vdd' 11000.0000n '0*vdd' 11000.1000n '1*vdd' 12000.0000n '1*vdd' 12000.1000n '0*vdd' 13000.0000n '0*vdd' 13000.1000n '1*vdd' 14000.0000n '1*vdd' 14000.1000n '0*vdd' 15000.0000n '0*vdd' 15000.1000n '1*vdd' 16000.0000n '1*vdd' 16000.1000n '0*vdd' 17000.0000n '0*vdd' 17000.1000n '1*vdd' 18000.0000n '1*vdd' 18000.1000n '0*vdd' 19000.0000n '0*vdd' 19000.1000n '1*vdd' 20000.0000n '1*vdd' 20000.1000n '0*vdd')
vd2 d2 0 pwl(0 '1*vdd' 500.0000n '1*vdd' 500.1000n '0*vdd' 1500.0000n '0*vdd' 1500.1000n '1*vdd' 2500.0000n '1*vdd' 2500.1000n '0*vdd' 3500.0000n '0*vdd' 3500.1000n '1*vdd' 4500.0000n '1*vdd' 4500.1000n '0*vdd' 5500.0000n '0*vdd' 5500.1000n '1*vdd' 6500.0000n '1*vdd' 6500.1000n '0*vdd' 7500.0000n '0*vdd' 7500.1000n '1*vdd' 8500.0000n '1*vdd' 8500.1000n '0*vdd' 9500.0000n '0*vdd' 9500.1000n '1*vdd' 10500.0000n '1*vdd' 10500.1000n '0*vdd' 11500.0000n '0*vdd' 11500.1000n '1*vdd' 12500.0000n '1*vdd' 12500.1000n '0*vdd' 13500.0000n '0*vdd' 13500.1000n '1*vdd' 14500.0000n '1*vdd' 14500.1000n '0*vdd' 15500.0000n '0*vdd' 15500.1000n '1*vdd' 16500.0000n '1*vdd' 16500.1000n '0*vdd' 17500.0000n '0*vdd' 17500.1000n '1*vdd' 18500.0000n '1*vdd' 18500.1000n '0*vdd' 19500.0000n '0*vdd' 19500.1000n '1*vdd' 20500.0000n '1*vdd' 20500.1000n '0*vdd')
xdut2 clk2 d2 q2 VDD VSS wi_detff_1
* case 3: CLK stopped at 1, stored 0
vclk3 clk3 0 pwl(0 '1*vdd' 1000.0000n '1*vdd' 1000.1000n '0*vdd' 2000.0000n '0*vdd' 2000.1000n '1*vdd' 3000.0000n '1*vdd' 3000.1000n '0*vdd' 4000.0000n '0*vdd' 4000.1000n '1*vdd' 5000.0000n '1*vdd' 5000.1000n '0*vdd' 6000.0000n '0*vdd' 6000.1000n '1*vdd' 7000.0000n '1*vdd' 7000.1000n '0*vdd' 8000.0000n '0*vdd' 8000.1000n '1*vdd' 9000.0000n '1*vdd' 9000.1000n '0*vdd' 10000.0000n '0*vdd' 10000.1000n '1*vdd' 11000.0000n '1*vdd' 11000.1000n '0*vdd' 12000.0000n '0*vdd' 12000.1000n '1*vdd' 13000.0000n '1*vdd' 13000.1000n '0*vdd' 14000.0000n '0*vdd' 14000.1000n '1*vdd' 15000.0000n '1*vdd' 15000.1000n '0*vdd' 16000.0000n '0*vdd' 16000.1000n '1*vdd' 17000.0000n '1*vdd' 17000.1000n '0*vdd' 18000.0000n '0*vdd' 18000.1000n '1*vdd' 19000.0000n '1*vdd' 19000.1000n '0*vdd' 20000.0000n '0*vdd' 20000.1000n '1*vdd')
vd3 d3 0 pwl(0 '0*vdd' 500.0000n '0*vdd' 500.1000n '1*vdd' 1500.0000n '1*vdd' 1500.1000n '0*vdd' 2500.0000n '0*vdd' 2500.1000n '1*vdd' 3500.0000n '1*vdd' 3500.1000n '0*vdd' 4500.0000n '0*vdd' 4500.1000n '1*vdd' 5500.0000n '1*vdd' 5500.1000n '0*vdd' 6500.0000n '0*vdd' 6500.1000n '1*vdd' 7500.0000n '1*vdd' 7500.1000n '0*vdd' 8500.0000n '0*vdd' 8500.1000n '1*vdd' 9500.0000n '1*vdd' 9500.1000n '0*vdd' 10500.0000n '0*vdd' 10500.1000n '1*vdd' 11500.0000n '1*vdd' 11500.1000n '0*vdd' 12500.0000n '0*vdd' 12500.1000n '1*vdd' 13500.0000n '1*vdd' 13500.1000n '0*vdd' 14500.0000n '0*vdd' 14500.1000n '1*vdd' 15500.0000n '1*vdd' 15500.1000n '0*vdd' 16500.0000n '0*vdd' 16500.1000n '1*vdd' 17500.0000n '1*vdd' 17500.1000n '0*vdd' 18500.0000n '0*vdd' 18500.1000n '1*vdd' 19500.0000n '1*vdd' 19500.1000n '0*vdd' 20500.0000n '0*vdd' 20500.1000n '1*vdd')
xdut3 clk3 d3 q3 VDD VSS wi_detff_1
* case 4: CLK stopped at 1, stored 1
vclk4 clk4 0 pwl(0 '1*vdd' 1000.0000n '1*vdd' 1000.1000n '0*vdd' 2000.0000n '0*vdd' 2000.1000n '1*vdd' 3000.0000n '1*vdd' 3000.1000n '0*vdd' 4000.0000n '0*vdd' 4000.1000n '1*vdd' 5000.0000n '1*vdd' 5000.1000n '0*vdd' 6000.0000n '0*vdd' 6000.1000n '1*vdd' 7000.0000n '1*vdd' 7000.1000n '0*vdd' 8000.0000n '0*vdd' 8000.1000n '1*vdd' 9000.0000n '1*vdd' 9000.1000n '0*vdd' 10000.0000n '0*vdd' 10000.1000n '1*vdd' 11000.0000n '1*vdd' 11000.1000n '0*vdd' 12000.0000n '0*vdd' 12000.1000n '1*vdd' 13000.0000n '1*vdd' 13000.1000n '0*vdd' 14000.0000n '0*vdd' 14000.1000n '1*vdd' 15000.0000n '1*vdd' 15000.1000n '0*vdd' 16000.0000n '0*vdd' 16000.1000n '1*vdd' 17000.0000n '1*vdd' 17000.1000n '0*vdd' 18000.0000n '0*vdd' 18000.1000n '1*vdd' 19000.0000n '1*vdd' 19000.1000n '0*vdd' 20000.0000n '0*vdd' 20000.1000n '1*vdd')
vd4 d4 0 pwl(0 '1*vdd' 500.0000n '1*vdd' 500.1000n '0*vdd' 1500.0000n '0*vdd' 1500.1000n '1*vdd' 2500.0000n '1*vdd' 2500.1000n '0*vdd' 3500.0000n '0*vdd' 3500.1000n '1*vdd' 4500.0000n '1*vdd' 4500.1000n '0*vdd' 5500.0000n '0*vdd' 5500.1000n '1*vdd' 6500.0000n '1*vdd' 6500.1000n '0*vdd' 7500.0000n '0*vdd' 7500.1000n '1*vdd' 8500.0000n '1*vdd' 8500.1000n '0*vdd' 9500.0000n '0*vdd' 9500.1000n '1*vdd' 10500.0000n '1*vdd' 10500.1000n '0*vdd' 11500.0000n '0*vdd' 11500.1000n '1*vdd' 12500.0000n '1*vdd' 12500.1000n '0*vdd' 13500.0000n '0*vdd' 13500.1000n '1*vdd' 14500.0000n '1*vdd' 14500.1000n '0*vdd' 15500.0000n '0*vdd' 15500.1000n '1*vdd' 16500.0000n '1*vdd' 16500.1000n '0*vdd' 17500.0000n '0*vdd' 17500.1000n '1*vdd' 18500.0000n '1*vdd' 18500.1000n '0*vdd' 19500.0000n '0*vdd' 19500.1000n '1*vdd' 20500.0000n '1*vdd' 20500.1000n '0*vdd')
xdut4 clk4 d4 q4 VDD VSS wi_detff_1
.option reltol=0.0001
.control
set num_threads=1
tran 100n 0.0020205 0 2u
meas tran vsup find v(vdd) at=0.002020499
let worst = 0
meas tran v0 find v(xdut1.db) at=0.002020499
let distance = abs(v0 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v1 find v(xdut1.mid) at=0.002020499
let distance = abs(v1 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v2 find v(xdut1.midb) at=0.002020499
let distance = abs(v2 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v3 find v(xdut1.midn) at=0.002020499
let distance = abs(v3 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v4 find v(xdut1.midnb) at=0.002020499
let distance = abs(v4 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v5 find v(q1) at=0.002020499
let distance = abs(v5 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v6 find v(xdut1.qt) at=0.002020499
let distance = abs(v6 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v7 find v(xdut1.x) at=0.002020499
let distance = abs(v7 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v8 find v(xdut1.xn) at=0.002020499
let distance = abs(v8 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v9 find v(xdut1.y) at=0.002020499
let distance = abs(v9 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v10 find v(xdut1.yn) at=0.002020499
let distance = abs(v10 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v11 find v(xdut2.db) at=0.002020499
let distance = abs(v11 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v12 find v(xdut2.mid) at=0.002020499
let distance = abs(v12 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v13 find v(xdut2.midb) at=0.002020499
let distance = abs(v13 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v14 find v(xdut2.midn) at=0.002020499
let distance = abs(v14 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v15 find v(xdut2.midnb) at=0.002020499
let distance = abs(v15 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v16 find v(q2) at=0.002020499
let distance = abs(v16 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v17 find v(xdut2.qt) at=0.002020499
let distance = abs(v17 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v18 find v(xdut2.x) at=0.002020499
let distance = abs(v18 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v19 find v(xdut2.xn) at=0.002020499
let distance = abs(v19 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v20 find v(xdut2.y) at=0.002020499
let distance = abs(v20 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v21 find v(xdut2.yn) at=0.002020499
let distance = abs(v21 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v22 find v(xdut3.db) at=0.002020499
let distance = abs(v22 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v23 find v(xdut3.mid) at=0.002020499
let distance = abs(v23 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v24 find v(xdut3.midb) at=0.002020499
let distance = abs(v24 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v25 find v(xdut3.midn) at=0.002020499
let distance = abs(v25 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v26 find v(xdut3.midnb) at=0.002020499
let distance = abs(v26 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v27 find v(q3) at=0.002020499
let distance = abs(v27 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v28 find v(xdut3.qt) at=0.002020499
let distance = abs(v28 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v29 find v(xdut3.x) at=0.002020499
let distance = abs(v29 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v30 find v(xdut3.xn) at=0.002020499
let distance = abs(v30 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v31 find v(xdut3.y) at=0.002020499
let distance = abs(v31 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v32 find v(xdut3.yn) at=0.002020499
let distance = abs(v32 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v33 find v(xdut4.db) at=0.002020499
let distance = abs(v33 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v34 find v(xdut4.mid) at=0.002020499
let distance = abs(v34 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v35 find v(xdut4.midb) at=0.002020499
let distance = abs(v35 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v36 find v(xdut4.midn) at=0.002020499
let distance = abs(v36 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v37 find v(xdut4.midnb) at=0.002020499
let distance = abs(v37 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v38 find v(q4) at=0.002020499
let distance = abs(v38 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v39 find v(xdut4.qt) at=0.002020499
let distance = abs(v39 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v40 find v(xdut4.x) at=0.002020499
let distance = abs(v40 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v41 find v(xdut4.xn) at=0.002020499
let distance = abs(v41 - 0 * vsup)
if distance gt worst
let worst = distance
end
meas tran v42 find v(xdut4.y) at=0.002020499
let distance = abs(v42 - 1 * vsup)
if distance gt worst
let worst = distance
end
meas tran v43 find v(xdut4.yn) at=0.002020499
let distance = abs(v43 - 0 * vsup)
if distance gt worst
let worst = distance
end
let pct = 100 * worst / vsup
echo "worst_rail_distance_pct = $&pct"
.endc
.end
