runab_iq supply: enabled idle current on I, reference included

.include $ROOT/cells/runab_iq.spice
.include $ROOT/benches/include/reference.spice

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref

Vip src_ip 0 0.9
Vin src_in 0 0.9
Vqp src_qp 0 0.9
Vqn src_qn 0 0.9
Rip src_ip ip 2k
Rin src_in in 2k
Rqp src_qp qp 2k
Rqn src_qn qn 2k

Ven en 0 pwl(0 0 0.5u 0 0.503u {vdd})
Vsel sel 0 0
Vocm vocm 0 1.5

Xdut ip in qp qn sel en iref vocm padp padn vdd vss runab_iq

Cloadp padp 0 7.5p
Rloadp padp board 100k
Cloadn padn 0 7.5p
Rloadn padn board 100k
Vboard board 0 1.5

.control
set num_threads=1
save i(Vdd)
tran 5n 6u
meas tran idd avg i(Vdd) from=5u to=6u
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
.endc

.end
