runab supply: enabled idle current, reference included

.include $ROOT/cells/runab.spice
.include $ROOT/benches/include/reference.spice

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref

V0 src0 0 0.9
V1 src1 0 0.9
V2 src2 0 0.9
V3 src3 0 0.9
R0 src0 in0 2k
R1 src1 in1 2k
R2 src2 in2 2k
R3 src3 in3 2k

* enabled on in1
Ven en 0 pwl(0 0 0.5u 0 0.503u {vdd})
Vsel0 sel0 0 pwl(0 0 0.5u 0 0.503u {vdd})
Vsel1 sel1 0 0

Xdut in0 in1 in2 in3 sel1 sel0 en iref pad vdd vss runab

Cload pad 0 7.5p
Rload pad mid 100k
Vmid mid 0 1.5

.control
set num_threads=1
save i(Vdd) v(pad)
tran 5n 10u
meas tran idd avg i(Vdd) from=8u to=10u
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
.endc

.end
