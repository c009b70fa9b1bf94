function bench for wi_detff_1
* function: Q one phase after each rising and falling edge against D at the edge
* written by benches/make_function.py; do not edit
vsupply VDD 0 {vdd}
vground VSS 0 0
vclk clk 0 pwl(0 '0*vdd' 5.0000n '0*vdd' 5.0500n '1*vdd' 10.0000n '1*vdd' 10.0500n '0*vdd' 15.0000n '0*vdd' 15.0500n '1*vdd' 20.0000n '1*vdd' 20.0500n '0*vdd' 25.0000n '0*vdd' 25.0500n '1*vdd' 30.0000n '1*vdd' 30.0500n '0*vdd' 35.0000n '0*vdd' 35.0500n '1*vdd' 40.0000n '1*vdd' 40.0500n '0*vdd' 45.0000n '0*vdd' 45.0500n '1*vdd' 50.0000n '1*vdd' 50.0500n '0*vdd' 55.0000n '0*vdd' 55.0500n '1*vdd' 60.0000n '1*vdd' 60.0500n '0*vdd' 65.0000n '0*vdd' 65.0500n '1*vdd' 70.0000n '1*vdd' 70.0500n '0*vdd' 75.0000n '0*vdd' 75.0500n '1*vdd' 80.0000n '1*vdd' 80.0500n '0*vdd' 85.0000n '0*vdd' 85.0500n '1*vdd' 90.0000n '1*vdd' 90.0500n '0*vdd' 95.0000n '0*vdd' 95.0500n '1*vdd' 100.0000n '1*vdd' 100.0500n '0*vdd' 105.0000n '0*vdd' 105.0500n '1*vdd' 110.0000n '1*vdd' 110.0500n '0*vdd' 115.0000n '0*vdd' 115.0500n '1*vdd' 120.0000n '1*vdd' 120.0500n '0*vdd' 125.0000n '0*vdd' 125.0500n '1*vdd' 130.0000n '1*vdd' 130.0500n '0*vdd' 135.0000n '0*vdd' 135.0500n '1*vdd' 140.0000n '1*vdd' 140.0500n '0*vdd' 145.0000n '0*vdd' 145.0500n '1*vdd' 150.0000n '1*vdd' 150.0500n '0*vdd' 155.0000n '0*vdd' 155.0500n '1*vdd' 160.0000n '1*vdd' 160.0500n '0*vdd')
vd d 0 pwl(0 '0*vdd' 3.5000n '0*vdd' 3.5500n '1*vdd' 8.5000n '1*vdd' 8.5500n '0*vdd' 13.5000n '0*vdd' 13.5500n '1*vdd' 18.5000n '1*vdd' 18.5500n '0*vdd' 33.5000n '0*vdd' 33.5500n '1*vdd' 38.5000n '1*vdd' 38.5500n '0*vdd' 58.5000n '0*vdd' 58.5500n '1*vdd' 68.5000n '1*vdd' 68.5500n '0*vdd' 83.5000n '0*vdd' 83.5500n '1*vdd' 88.5000n '1*vdd' 88.5500n '0*vdd' 108.5000n '0*vdd' 108.5500n '1*vdd' 113.5000n '1*vdd' 113.5500n '0*vdd' 133.5000n '0*vdd' 133.5500n '1*vdd' 143.5000n '1*vdd' 143.5500n '0*vdd' 153.5000n '0*vdd' 153.5500n '1*vdd' 158.5000n '1*vdd' 158.5500n '0*vdd')
xdut clk d q VDD VSS wi_detff_1
cload q 0 5f
.control
set num_threads=1
tran 1p 165.0n 0 10p
meas tran vsup find v(vdd) at=164.0n
let wrong = 0
meas tran q0 find v(q) at=9.5n
let miss = abs(q0 - 1 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q1 find v(q) at=14.5n
let miss = abs(q1 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q2 find v(q) at=19.5n
let miss = abs(q2 - 1 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q3 find v(q) at=24.5n
let miss = abs(q3 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q4 find v(q) at=29.5n
let miss = abs(q4 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q5 find v(q) at=34.5n
let miss = abs(q5 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q6 find v(q) at=39.5n
let miss = abs(q6 - 1 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q7 find v(q) at=44.5n
let miss = abs(q7 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q8 find v(q) at=49.5n
let miss = abs(q8 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q9 find v(q) at=54.5n
let miss = abs(q9 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q10 find v(q) at=59.5n
let miss = abs(q10 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q11 find v(q) at=64.5n
let miss = abs(q11 - 1 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q12 find v(q) at=69.5n
let miss = abs(q12 - 1 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q13 find v(q) at=74.5n
let miss = abs(q13 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q14 find v(q) at=79.5n
let miss = abs(q14 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q15 find v(q) at=84.5n
let miss = abs(q15 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q16 find v(q) at=89.5n
let miss = abs(q16 - 1 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q17 find v(q) at=94.5n
let miss = abs(q17 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q18 find v(q) at=99.5n
let miss = abs(q18 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q19 find v(q) at=104.5n
let miss = abs(q19 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q20 find v(q) at=109.5n
let miss = abs(q20 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q21 find v(q) at=114.5n
let miss = abs(q21 - 1 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q22 find v(q) at=119.5n
let miss = abs(q22 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q23 find v(q) at=124.5n
let miss = abs(q23 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q24 find v(q) at=129.5n
let miss = abs(q24 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q25 find v(q) at=134.5n
let miss = abs(q25 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q26 find v(q) at=139.5n
let miss = abs(q26 - 1 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q27 find v(q) at=144.5n
let miss = abs(q27 - 1 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q28 find v(q) at=149.5n
let miss = abs(q28 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q29 find v(q) at=154.5n
let miss = abs(q29 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q30 find v(q) at=159.5n
let miss = abs(q30 - 1 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
meas tran q31 find v(q) at=164.5n
let miss = abs(q31 - 0 * vsup) gt 0.5 * vsup
let wrong = wrong + miss
echo "mismatches = $&wrong"
echo "edges = 32"
.endc
.end
