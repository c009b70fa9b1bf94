* wi_maj3_1 A to Y with B high and C low, 0.0966 ns input slew, 0.3 pF, slow_1p08V_125C: one whole cycle at a
* 1 ps step, the supply's charge integrated over all of it. The internal energy of the two edges together is the
* supply energy, less the leakage of each input state over the time spent in it, less the charge that the load
* took (0.3 pF x VDD x the output's swing).
.lib cornerMOSlv.lib mos_ss
.include wi_maj3_1.spice
.temp 125
.option reltol=1e-4
vdd VDD 0 1.08
vss VSS 0 0
vb B 0 1.08
vc C 0 0
* a 20-80 % time of 0.0966 ns is a 0.161 ns ramp from rail to rail
va A 0 pwl(0 0 0.5n 0 0.661n 1.08 20n 1.08 20.161n 0)
cl Y 0 0.3p
xcell A B C Y VDD VSS wi_maj3_1
.control
set num_threads=1
tran 1p 40n 0 1p
meas tran qcycle integ i(vdd) from=0 to=40n
meas tran ilow find i(vdd) at=0.45n
meas tran ihigh find i(vdd) at=19.95n
meas tran iend find i(vdd) at=39.95n
meas tran ystart find v(y) at=0.45n
meas tran yhigh find v(y) at=19.95n
meas tran yend find v(y) at=39.95n
let supply = -1.08 * qcycle
let leakage = -1.08 * (ilow * (0.5n + 20n) + ihigh * 19.5n)
let load = 0.3p * 1.08 * (yhigh - ystart)
let inner = (supply - leakage - load) * 1e15
echo "inner_fj = $&inner"
.endc
.end
