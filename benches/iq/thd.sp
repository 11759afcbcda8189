runab_iq thd: 1 Vpp on each side of I in opposite phase, 1 MHz, padp - padn

.include $ROOT/cells/runab_iq.spice
.include $ROOT/benches/include/reference.spice
.include $ROOT/benches/include/iq_thd.spice

* 2 us to settle, then four whole periods
.control
set num_threads=1
save v(padp) v(padn)
tran 2n 6u 0 2n
let pad_diff = v(padp) - v(padn)
settype notype pad_diff
write thd.raw pad_diff
.endc

.end
