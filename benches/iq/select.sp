runab_iq select: break-before-make of the decoder on both muxes, I and Q in turn

.include $ROOT/cells/runab_iq.spice
.include $ROOT/benches/include/reference.spice
.include $ROOT/benches/include/gap_thresholds.spice

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref
Ven en 0 pwl(0 0 100n 0 102n {vdd})
Vocm vocm 0 1.5

* I, Q, I, Q, I: a change every 500 ns from 600 ns on
Vsel sel 0 pwl(0 0 600n 0 602n {vdd} 1100n {vdd} 1102n 0 1600n 0 1602n {vdd} 2100n {vdd} 2102n 0)

* I at +1.2 V and Q at -1.2 V, each side behind 2 kOhm
Vip src_ip 0 1.5
Vin src_in 0 0.3
Vqp src_qp 0 0.3
Vqn src_qn 0 1.5
Rip src_ip ip 2k
Rin src_in in 2k
Rqp src_qp qp 2k
Rqn src_qn qn 2k

Xdut ip in qp qn sel en iref vocm padp padn vdd vss runab_iq

Cloadp padp 0 7.5p
Rloadp padp board 100k
Cloadn padn 0 7.5p
Rloadn padn board 100k
Vboard board 0 1.5

.control
set num_threads=1
save v(padp) v(padn)
save v(xdut.gn0) v(xdut.gn1) v(xdut.gn2) v(xdut.gn3) v(xdut.gp0) v(xdut.gp1) v(xdut.gp2) v(xdut.gp3)
save v(xdut.sh0) v(xdut.sh1) v(xdut.sh2) v(xdut.sh3)
tran 0.2n 2.6u 0 1n

foreach drive gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3
  let $drive = v(xdut.$drive)
end
compose start values 600n 1100n 1600n 2100n
compose old values 0 1 0 1
compose new values 1 0 1 0
let spacing = 500n
.include $ROOT/benches/include/gap.control
.endc

.end
