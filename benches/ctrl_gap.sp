runab_ctrl break-before-make: gap between outgoing and incoming switches on every select change

.include $ROOT/benches/include/gap_thresholds.spice

* supply and control pins
* the channel sequence 0-1-0-2-0-3-0-3-1-2-1-2-1-3-2-3-0 changes every 500 ns from 600 ns on
* each two-bit change occurs twice, once with sel0 and once with sel1 leading by 5 ns
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 PWL(0 0 100n 0 102n {vdd})
Vsel0 sel0 0 PWL(0 0 600n 0 602n {vdd} 1100n {vdd} 1102n 0 2600n 0 2602n {vdd} 3100n {vdd} 3102n 0
+ 3605n 0 3607n {vdd} 4600n {vdd} 4602n 0 5100n 0 5102n {vdd} 5605n {vdd} 5607n 0 6105n 0 6107n {vdd}
+ 7100n {vdd} 7102n 0 7600n 0 7602n {vdd} 8105n {vdd} 8107n 0)
Vsel1 sel1 0 PWL(0 0 1600n 0 1602n {vdd} 2100n {vdd} 2102n 0 2605n 0 2607n {vdd} 3105n {vdd} 3107n 0
+ 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4605n 0 4607n {vdd} 5105n {vdd} 5107n 0 5600n 0 5602n {vdd}
+ 6100n {vdd} 6102n 0 6600n 0 6602n {vdd} 8100n {vdd} 8102n 0)

* inputs through 2 kOhm
V0 src0 0 0.3
V1 src1 0 0.7
V2 src2 0 1.1
V3 src3 0 1.5
R0 src0 in0 2k
R1 src1 in1 2k
R2 src2 in2 2k
R3 src3 in3 2k

* decoder on the switch gates, mux out on the follower input
Xctrl sel1 sel0 en gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 pd pdb vdd vss runab_ctrl
Xmux in0 in1 in2 in3 out gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 vdd vss runab_mux
XCout out vss cparasitic c=0.24p

.control
set num_threads=1
save gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3
tran 0.1n 8.6u 0 0.25n

* changes: start, old channel, new channel
compose start values 600n 1100n 1600n 2100n 2600n 3100n 3600n 4100n 4600n 5100n 5600n 6100n 6600n 7100n 7600n 8100n
compose old values 0 1 0 2 0 3 0 3 1 2 1 2 1 3 2 3
compose new values 1 0 2 0 3 0 3 1 2 1 2 1 3 2 3 0
.include $ROOT/benches/include/gap.control
.endc

.end
