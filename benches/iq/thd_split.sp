runab_iq thd split: the tone of the thd bench after the muxes, the followers and the pads

.include $ROOT/cells/runab_iq.spice
.include $ROOT/benches/include/reference.spice
.include $ROOT/benches/include/iq_thd.spice

* 2 us to settle, then four whole periods
.control
set num_threads=1
save v(padp) v(padn) v(xdut.mux_p) v(xdut.mux_n) v(xdut.follower_p) v(xdut.follower_n)
tran 2n 6u 0 2n
let pad_diff = v(padp) - v(padn)
let mux_diff = v(xdut.mux_p) - v(xdut.mux_n)
let follower_diff = v(xdut.follower_p) - v(xdut.follower_n)
settype notype pad_diff mux_diff follower_diff
write split.raw pad_diff mux_diff follower_diff
.endc

.end
