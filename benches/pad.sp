runab_pad alone: leakage with the core node open, and capacitance at the pad

Vdd vdd 0 {vdd}
Vss vss 0 0

* core left open, as the powered-down op amp leaves it
Xdut core pad vdd vss runab_pad

* pad held at 0 V, then at the supply; its dc of 1.5 V biases the ac run
Vpad pad 0 dc 1.5 ac 1 pwl(0 0 10u 0 10.1u {vdd})

.control
set num_threads=1
save i(Vpad)
tran 10n 20u

* a failed measure keeps its old value, so each starts from a value it cannot take;
* a window outside the run gives exactly 0, which a leakage cannot be either
let missing = 0
let pad_low = 1
let pad_high = 1
meas tran pad_low avg i(Vpad) from=8u to=10u
meas tran pad_high avg i(Vpad) from=18u to=20u
if (pad_low eq 1) | (pad_low eq 0)
  let missing = missing + 1
end
if (pad_high eq 1) | (pad_high eq 0)
  let missing = missing + 1
end
let leak_na = abs(pad_low) * 1e9
if abs(pad_high) * 1e9 > leak_na
  let leak_na = abs(pad_high) * 1e9
end

ac lin 1 1meg 1meg
let cap_ff = -imag(i(Vpad)) / (2 * pi * 1e6) * 1e15
let missing = tran1.missing
if length(frequency) ne 1
  let missing = missing + 1
end
if cap_ff le 0
  let missing = missing + 1
end
let leak_na = tran1.leak_na

if missing eq 0
  echo "leak_na = $&leak_na"
  echo "cap_ff = $&cap_ff"
else
  echo "error: $&missing measures did not run"
end
.endc

.end
