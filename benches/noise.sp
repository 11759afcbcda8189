runab noise: in1 selected, 2 kOhm source, noise at the loaded pad

.include $ROOT/cells/runab.spice
.include $ROOT/benches/include/reference.spice

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref
Ven en 0 {vdd}
Vsel1 sel1 0 0
Vsel0 sel0 0 {vdd}

* in1 is the noise input, the others parked at 0.9 V
V0 src0 0 0.9
V1 src1 0 dc 0.9 ac 1
V2 src2 0 0.9
V3 src3 0 0.9
R0 src0 in0 2k
R1 src1 in1 2k
R2 src2 in2 2k
R3 src3 in3 2k

Xdut in0 in1 in2 in3 sel1 sel0 en iref pad vdd vss runab
Cload pad 0 7.5p
Rload pad mid 100k
Vmid mid 0 1.5

* lone rppd fed from a current source, against an ideal resistor of the same value
Itest 0 rtest dc 1u ac 1
XRtest rtest 0 vss rppd w=2u l=8u
Iideal 0 rideal dc 1u ac 1
Rideal rideal 0 1k

.control
set num_threads=1

op
let rtest_ohm = v(rtest) / 1u
let pad_dc = v(pad)
echo "pad_dc_v = $&pad_dc"
alter Rideal resistance = rtest_ohm

* port: density at 1 kHz and 1 MHz, rms from 100 Hz to 60 MHz (points 20 and 80 of the sweep)
noise v(pad) V1 dec 20 100 60meg
setplot noise1
let at_1k = frequency[20]
let at_1meg = frequency[80]
let input_nv = inoise_spectrum[80] * 1e9
let pad_nv = onoise_spectrum[80] * 1e9
let pad_nv_1k = onoise_spectrum[20] * 1e9
echo "point_1k_hz = $&at_1k"
echo "point_1meg_hz = $&at_1meg"
echo "input_density_nv = $&input_nv"
echo "pad_density_nv = $&pad_nv"
echo "pad_density_1k_nv = $&pad_nv_1k"
setplot noise2
let pad_rms_uv = onoise_total * 1e6
echo "pad_rms_uv = $&pad_rms_uv"

* rppd thermal noise against the ideal resistor's
noise v(rtest) Itest dec 10 1k 10k
setplot noise3
let rppd_density = onoise_spectrum[0]
noise v(rideal) Iideal dec 10 1k 10k
setplot noise5
let rppd_noise_ratio = noise3.rppd_density / onoise_spectrum[0]
let rtest_kohm = op1.rtest_ohm / 1e3
echo "rppd_kohm = $&rtest_kohm"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc

.end
