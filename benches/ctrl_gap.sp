runab_ctrl break-before-make: gap between outgoing and incoming switches on every select change

.include $ROOT/benches/include/gap_thresholds.spice

* supply and control pins
* the channel sequence 0-1-0-2-0-3-0-3-1-2-1-2-1-3-2-3-0 changes every 250 ns from 350 ns on
* each two-bit change occurs twice, once with sel0 and once with sel1 leading by 5 ns
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 PWL(0 0 100n 0 102n {vdd})
Vsel0 sel0 0 PWL(0 0 350n 0 352n {vdd} 600n {vdd} 602n 0 1350n 0 1352n {vdd} 1600n {vdd} 1602n 0
+ 1855n 0 1857n {vdd} 2350n {vdd} 2352n 0 2600n 0 2602n {vdd} 2855n {vdd} 2857n 0 3105n 0 3107n {vdd}
+ 3600n {vdd} 3602n 0 3850n 0 3852n {vdd} 4105n {vdd} 4107n 0)
Vsel1 sel1 0 PWL(0 0 850n 0 852n {vdd} 1100n {vdd} 1102n 0 1355n 0 1357n {vdd} 1605n {vdd} 1607n 0
+ 1850n 0 1852n {vdd} 2100n {vdd} 2102n 0 2355n 0 2357n {vdd} 2605n {vdd} 2607n 0 2850n 0 2852n {vdd}
+ 3100n {vdd} 3102n 0 3350n 0 3352n {vdd} 4100n {vdd} 4102n 0)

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
tran 0.1n 4.35u 0 0.25n

* changes: start, old channel, new channel
compose start values 350n 600n 850n 1100n 1350n 1600n 1850n 2100n 2350n 2600n 2850n 3100n 3350n 3600n 3850n 4100n
let spacing = 250n
compose old values 0 1 0 2 0 3 0 3 1 2 1 2 1 3 2 3
compose new values 1 0 2 0 3 0 3 1 2 1 2 1 3 2 3 0
.include $ROOT/benches/include/gap.control
.endc

.end
