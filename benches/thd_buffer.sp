runab thd of the buffer alone: follower, pad stage and load, tone straight from 2 kOhm

.include $ROOT/benches/include/reference.spice

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* bias, follower and pad stage
Xbias iref pbias pd pdb vdd vss runab_bias
Xamp inp out out pbias pd pdb vdd vss runab_opamp
Xpad out pad vdd vss runab_pad
* wiring of the macro outside the op amp, bias and pad stage, from its flat extraction
* (signoff run signoff/runab_port.toml, pex, read by make wiring)
XCinp inp vss cparasitic c=23.1f
XCout out vss cparasitic c=2.7f
XCbias pbias vss cparasitic c=16.3f

.param centre=0.9 frequency=1meg
V1 src1 0 dc {centre} ac 1 sin({centre} 0.5 {frequency})
R1 src1 inp 2k

Cload pad 0 7.5p
Rload pad mid 100k
Vmid mid 0 1.5

.control
set num_threads=1
save v(pad) v(inp) v1#branch

* input capacitance of the follower at 1 MHz, wire load included
op
ac lin 1 1meg 1meg
let input_current = -i(v1)
let input_admittance = input_current / v(inp)
let input_cap_ff = imag(input_admittance) / (2 * pi * 1meg) * 1e15
echo "input_cap_ff = $&input_cap_ff"

* 3 us to settle, then eight whole periods of 1 MHz (forty of 5 MHz)
tran 1n 11u 0 1n
write thd_buffer.raw v(pad)
.endc

.end
