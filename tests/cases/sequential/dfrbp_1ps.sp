* sg13g2_dfrbp_1 clock to Q and setup pushout at typ, 1 ps step
.lib cornerMOSlv.lib mos_tt
.include @NETLIST@
.temp 25
.option reltol=1e-4

* 20-80 % times of 0.0966 ns and 0.0186 ns are rail-to-rail ramps of 0.161 ns and 0.031 ns
.param vdd=1.2 rampa=0.161n rampb=0.031n setup=@SETUP_NS@n

vdd VDD 0 'vdd'
vss VSS 0 0
vreset RESET_B 0 'vdd'

* clock to q at 0.0966 ns and 23.4 fF
* clk rises at 1 ns (d low), 7 ns (d high) and 13 ns (d low). q must not move as clk falls at 10 ns.
vclka clka 0 pwl(0 0 1n 0 '1n+rampa' 'vdd' 4n 'vdd' '4n+rampa' 0 7n 0 '7n+rampa' 'vdd' 10n 'vdd' '10n+rampa' 0
+ 13n 0 '13n+rampa' 'vdd')
vda da 0 pwl(0 0 5.5n 0 '5.5n+rampa' 'vdd' 8.5n 'vdd' '8.5n+rampa' 0)
cqa qa 0 23.4f
xa qa qna clka da RESET_B VDD VSS sg13g2_dfrbp_1

* setup pushout at 0.0186 ns on clk and d and 4.8 fF
* clk rises every 3 ns from 1 ns. d goes high 1.5 ns, setup and setup less 10 ps (50 % to 50 %) before the
* edges at 4 ns, 10 ns and 16 ns, and the edges between store d low again.
vclkb clkb 0 pwl(0 0 1n 0 '1n+rampb' 'vdd' 2n 'vdd' '2n+rampb' 0 4n 0 '4n+rampb' 'vdd' 5n 'vdd' '5n+rampb' 0
+ 7n 0 '7n+rampb' 'vdd' 8n 'vdd' '8n+rampb' 0 10n 0 '10n+rampb' 'vdd' 11n 'vdd' '11n+rampb' 0
+ 13n 0 '13n+rampb' 'vdd' 14n 'vdd' '14n+rampb' 0 16n 0 '16n+rampb' 'vdd')
vdb db 0 pwl(0 0 2.5n 0 '2.5n+rampb' 'vdd' 5.5n 'vdd' '5.5n+rampb' 0
+ '10n-setup' 0 '10n-setup+rampb' 'vdd' 11.5n 'vdd' '11.5n+rampb' 0
+ '16n-setup+10p' 0 '16n-setup+10p+rampb' 'vdd')
cqb qb 0 4.8f
xb qb qnb clkb db RESET_B VDD VSS sg13g2_dfrbp_1

.control
set num_threads=1
tran 1p 18n 0 1p
meas tran rise_delay trig v(clka) val=0.6 rise=1 td=6.9n targ v(qa) val=0.6 rise=1 td=6.9n
meas tran fall_delay trig v(clka) val=0.6 rise=1 td=12.9n targ v(qa) val=0.6 fall=1 td=12.9n
meas tran rise_slew trig v(qa) val=0.24 rise=1 td=6.9n targ v(qa) val=0.96 rise=1 td=6.9n
meas tran fall_slew trig v(qa) val=0.96 fall=1 td=12.9n targ v(qa) val=0.24 fall=1 td=12.9n
meas tran falling_edge_low min v(qa) from=9.9n to=12.9n
meas tran falling_edge_high max v(qa) from=9.9n to=12.9n
meas tran reference_delay trig v(clkb) val=0.6 rise=1 td=3.9n targ v(qb) val=0.6 rise=1 td=3.9n
meas tran setup_delay trig v(clkb) val=0.6 rise=1 td=9.9n targ v(qb) val=0.6 rise=1 td=9.9n
meas tran shorter_delay trig v(clkb) val=0.6 rise=1 td=15.9n targ v(qb) val=0.6 rise=1 td=15.9n
meas tran reference_final find v(qb) at=6.9n
meas tran setup_final find v(qb) at=12.9n
meas tran shorter_final find v(qb) at=17.9n
.endc
.end
