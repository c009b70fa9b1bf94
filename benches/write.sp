write bench for wi_detff_1
* write: time from the opening clock edge until a keeper-held net is within 10 % of its new rail
* written by benches/make_write.py from the switch-level model of the schematic; do not edit
vsupply VDD 0 {vdd}
vground VSS 0 0
vclk clk 0 pwl(0 '0*vdd' 2.5000n '0*vdd' 2.5500n '1*vdd' 5.0000n '1*vdd' 5.0500n '0*vdd' 7.5000n '0*vdd' 7.5500n '1*vdd' 10.0000n '1*vdd' 10.0500n '0*vdd' 12.5000n '0*vdd' 12.5500n '1*vdd' 15.0000n '1*vdd' 15.0500n '0*vdd' 17.5000n '0*vdd' 17.5500n '1*vdd' 20.0000n '1*vdd' 20.0500n '0*vdd' 22.5000n '0*vdd' 22.5500n '1*vdd' 25.0000n '1*vdd' 25.0500n '0*vdd' 27.5000n '0*vdd' 27.5500n '1*vdd' 30.0000n '1*vdd' 30.0500n '0*vdd' 32.5000n '0*vdd' 32.5500n '1*vdd' 35.0000n '1*vdd' 35.0500n '0*vdd' 37.5000n '0*vdd' 37.5500n '1*vdd' 40.0000n '1*vdd' 40.0500n '0*vdd')
vd d 0 pwl(0 '0*vdd' 1.2500n '0*vdd' 1.3000n '1*vdd' 3.7500n '1*vdd' 3.8000n '0*vdd' 8.7500n '0*vdd' 8.8000n '1*vdd' 11.2500n '1*vdd' 11.3000n '0*vdd' 16.2500n '0*vdd' 16.3000n '1*vdd' 18.7500n '1*vdd' 18.8000n '0*vdd' 23.7500n '0*vdd' 23.8000n '1*vdd' 26.2500n '1*vdd' 26.3000n '0*vdd' 31.2500n '0*vdd' 31.3000n '1*vdd' 33.7500n '1*vdd' 33.8000n '0*vdd' 38.7500n '0*vdd' 38.8000n '1*vdd')
xdut clk d q VDD VSS wi_detff_1
cload q 0 5f
.control
set num_threads=1
tran 1p 42.5n 0 5p
meas tran vsup find v(vdd) at=41.5n
let worst = 0
let target = 0.9 * vsup
meas tran w0 when v(xdut.x)=$&target rise=1 td=10.025n
let delay = w0 - 10.025e-9
if delay gt worst
let worst = delay
end
let target = 0.1 * vsup
meas tran w1 when v(xdut.mid)=$&target fall=1 td=10.025n
let delay = w1 - 10.025e-9
if delay gt worst
let worst = delay
end
let target = 0.9 * vsup
meas tran w2 when v(xdut.yn)=$&target rise=1 td=10.025n
let delay = w2 - 10.025e-9
if delay gt worst
let worst = delay
end
let target = 0.1 * vsup
meas tran w3 when v(xdut.y)=$&target fall=1 td=12.525n
let delay = w3 - 12.525e-9
if delay gt worst
let worst = delay
end
let target = 0.1 * vsup
meas tran w4 when v(xdut.xn)=$&target fall=1 td=12.525n
let delay = w4 - 12.525e-9
if delay gt worst
let worst = delay
end
let target = 0.9 * vsup
meas tran w5 when v(xdut.midn)=$&target rise=1 td=12.525n
let delay = w5 - 12.525e-9
if delay gt worst
let worst = delay
end
let target = 0.1 * vsup
meas tran w6 when v(xdut.midn)=$&target fall=1 td=17.525n
let delay = w6 - 17.525e-9
if delay gt worst
let worst = delay
end
let target = 0.9 * vsup
meas tran w7 when v(xdut.mid)=$&target rise=1 td=20.025n
let delay = w7 - 20.025e-9
if delay gt worst
let worst = delay
end
let target = 0.9 * vsup
meas tran w8 when v(xdut.x)=$&target rise=1 td=25.025n
let delay = w8 - 25.025e-9
if delay gt worst
let worst = delay
end
let target = 0.1 * vsup
meas tran w9 when v(xdut.mid)=$&target fall=1 td=25.025n
let delay = w9 - 25.025e-9
if delay gt worst
let worst = delay
end
let target = 0.9 * vsup
meas tran w10 when v(xdut.yn)=$&target rise=1 td=25.025n
let delay = w10 - 25.025e-9
if delay gt worst
let worst = delay
end
let target = 0.1 * vsup
meas tran w11 when v(xdut.y)=$&target fall=1 td=27.525n
let delay = w11 - 27.525e-9
if delay gt worst
let worst = delay
end
let target = 0.1 * vsup
meas tran w12 when v(xdut.xn)=$&target fall=1 td=27.525n
let delay = w12 - 27.525e-9
if delay gt worst
let worst = delay
end
let target = 0.9 * vsup
meas tran w13 when v(xdut.midn)=$&target rise=1 td=27.525n
let delay = w13 - 27.525e-9
if delay gt worst
let worst = delay
end
let target = 0.1 * vsup
meas tran w14 when v(xdut.midn)=$&target fall=1 td=32.525n
let delay = w14 - 32.525e-9
if delay gt worst
let worst = delay
end
let target = 0.9 * vsup
meas tran w15 when v(xdut.mid)=$&target rise=1 td=35.025n
let delay = w15 - 35.025e-9
if delay gt worst
let worst = delay
end
let target = 0.9 * vsup
meas tran w16 when v(xdut.x)=$&target rise=1 td=40.025n
let delay = w16 - 40.025e-9
if delay gt worst
let worst = delay
end
let target = 0.1 * vsup
meas tran w17 when v(xdut.mid)=$&target fall=1 td=40.025n
let delay = w17 - 40.025e-9
if delay gt worst
let worst = delay
end
let target = 0.9 * vsup
meas tran w18 when v(xdut.yn)=$&target rise=1 td=40.025n
let delay = w18 - 40.025e-9
if delay gt worst
let worst = delay
end
let pct = 100 * worst / 2.5e-9
echo "worst_phase_pct = $&pct"
.endc
.end
