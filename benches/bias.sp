runab_bias alone: mirror current enabled, then supply and reference current powered down

.include $ROOT/cells/runab_opamp.spice
.include $ROOT/benches/include/reference.spice

* supplies; vdd_bias is the block's own pin, sensed for the mirror current
Vdd vdd 0 {vdd}
Vsense vdd vdd_bias 0
Vref vdd_ref 0 {vdd}
Vamp vdd_amp 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref

* power-down from the supply, 10 ns edges through the output resistance of an hv gate
Vpd pd_drive 0 pwl(0 0 20u 0 20.01u {vdd})
Vpdb pdb_drive 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
Rpd pd_drive pd 2k
Rpdb pdb_drive pdb 2k

Xdut iref pbias pd pdb vdd_bias vss runab_bias

* next stage: the op amp as a follower at 0.9 V, on a supply of its own, so that
* pbias carries the gates of m6 and m7
Vin source 0 0.9
Rsource source inp 2k
Xamp inp out out pbias pd pdb vdd_amp vss runab_opamp
XCout out vss cparasitic c=60f

.control
set num_threads=1
save i(Vdd) i(Vsense) pbias
tran 10n 40u

* a failed measure keeps its old value, so each starts from a value it cannot take;
* a window outside the run gives exactly 0, which none of these can be either
let missing = 0
let mirror = 1
let pbias_on = -1
let idd_off = 1
meas tran mirror avg i(Vsense) from=16u to=20u
meas tran pbias_on avg v(pbias) from=16u to=20u
meas tran idd_off avg i(Vdd) from=36u to=40u
if (mirror eq 1) | (mirror eq 0)
  let missing = missing + 1
end
if (pbias_on eq -1) | (pbias_on eq 0)
  let missing = missing + 1
end
if (idd_off eq 1) | (idd_off eq 0)
  let missing = missing + 1
end

let mirror_ua = mirror * 1e6
let pbias_v = pbias_on
let disabled_ua = abs(idd_off) * 1e6
if missing eq 0
  echo "mirror_ua = $&mirror_ua"
  echo "pbias_v = $&pbias_v"
  echo "disabled_ua = $&disabled_ua"
else
  echo "error: $&missing measures did not run"
end
.endc

.end
