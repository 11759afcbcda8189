runab_iq disabled: supply current and pad leakage with enable low, each pad held in turn

.include $ROOT/cells/runab_iq.spice
.include $ROOT/benches/include/reference.spice

* two copies on their own supplies: padp held in the first, padn in the second, the other pad
* of each on its board load
Vdd_p vdd_p 0 {vdd}
Vdd_n vdd_n 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref_p iref_p vdd_p vdd_ref vss bench_iref
Xref_n iref_n vdd_n vdd_ref vss bench_iref

Vip src_ip 0 1.5
Vin src_in 0 0.3
Vqp src_qp 0 0.3
Vqn src_qn 0 1.5
Rip_p src_ip ip_p 2k
Rin_p src_in in_p 2k
Rqp_p src_qp qp_p 2k
Rqn_p src_qn qn_p 2k
Rip_n src_ip ip_n 2k
Rin_n src_in in_n 2k
Rqp_n src_qp qp_n 2k
Rqn_n src_qn qn_n 2k

* enable low, select left at mid-supply as if undriven, the board's vocm still there
Ven en 0 0
Vsel sel 0 {vdd/2}
Vocm vocm 0 1.5

Xdut_p ip_p in_p qp_p qn_p sel en iref_p vocm padp_p padn_p vdd_p vss runab_iq
Xdut_n ip_n in_n qp_n qn_n sel en iref_n vocm padp_n padn_n vdd_n vss runab_iq

* held pads at 0 V, then at the supply
Vhold_p padp_p 0 pwl(0 0 10u 0 10.1u {vdd})
Vhold_n padn_n 0 pwl(0 0 10u 0 10.1u {vdd})

* board loads on the free pads
Cload_p padn_p 0 7.5p
Rload_p padn_p board 100k
Cload_n padp_n 0 7.5p
Rload_n padp_n board 100k
Vboard board 0 1.5

* the disabled circuit's floating nodes take the state that gmin stepping leaves them in; source
* stepping, where the configuration starts every other bench, leaves them elsewhere (0.0246
* against 0.0175 uA of the pair's disabled current at ff_cold), so this deck keeps gmin stepping
.option gminsteps=1

.control
set num_threads=1
save i(Vdd_p) i(Vdd_n) i(Vhold_p) i(Vhold_n)
* the circuit is static but for the pad's one ramp at 10 us, so steps may reach 100 ns
tran 10n 20u 0 100n
meas tran idd_p_low avg i(Vdd_p) from=8u to=10u
meas tran idd_p_high avg i(Vdd_p) from=18u to=20u
meas tran idd_n_low avg i(Vdd_n) from=8u to=10u
meas tran idd_n_high avg i(Vdd_n) from=18u to=20u
meas tran padp_low avg i(Vhold_p) from=8u to=10u
meas tran padp_high avg i(Vhold_p) from=18u to=20u
meas tran padn_low avg i(Vhold_n) from=8u to=10u
meas tran padn_high avg i(Vhold_n) from=18u to=20u

let idd_all = vector(4)
let idd_all[0] = abs(idd_p_low)
let idd_all[1] = abs(idd_p_high)
let idd_all[2] = abs(idd_n_low)
let idd_all[3] = abs(idd_n_high)
let leak_all = vector(4)
let leak_all[0] = abs(padp_low)
let leak_all[1] = abs(padp_high)
let leak_all[2] = abs(padn_low)
let leak_all[3] = abs(padn_high)
let idd_ua = vecmax(idd_all) * 1e6
let pad_leak_na = vecmax(leak_all) * 1e9
echo "idd_ua = $&idd_ua"
echo "pad_leak_na = $&pad_leak_na"
let padp_low_na = padp_low * 1e9
let padp_high_na = padp_high * 1e9
let padn_low_na = padn_low * 1e9
let padn_high_na = padn_high * 1e9
echo "padp_low_na = $&padp_low_na"
echo "padp_high_na = $&padp_high_na"
echo "padn_low_na = $&padn_low_na"
echo "padn_high_na = $&padn_high_na"
.endc

.end
