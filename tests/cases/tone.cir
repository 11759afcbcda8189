synthetic tones with known harmonics for the thd measurement
* w0 is 2*pi*1 MHz. pad_a has HD2 at -62 dBc and HD3 at -70 dBc on 0.5 V,
* pad_b swaps the two on 0.25 V, pure is a bare tone, flat and double carry no 1 MHz tone
.param w0=6.283185307179586e6
Ba pad_a 0 V=0.9 + 0.5*sin(w0*time) + 0.5*794.3282347e-6*sin(2*w0*time + 0.5) + 0.5*316.2277660e-6*sin(3*w0*time - 1.2)
Bb pad_b 0 V=0.9 + 0.25*sin(w0*time + 2.0) + 0.25*316.2277660e-6*sin(2*w0*time - 0.4) + 0.25*794.3282347e-6*sin(3*w0*time + 2.5)
Bp pure 0 V=0.9 + 0.5*sin(w0*time + 0.3)
Bf flat 0 V=0.9
Bd double 0 V=0.9 + 0.5*sin(2*w0*time)

* edges that are not related to the tone, so the solver takes an uneven time grid
Vgrid grid 0 pulse(0 1 0.13u 7n 11n 0.29u 0.77u)
Rgrid grid slow 1k
Cgrid slow 0 1p

.control
set num_threads=1
tran 2n 11.2u 0 5n
write tone.raw v(pad_a) v(pad_b) v(pure) v(flat) v(double)
set filetype=ascii
write tone_ascii.raw v(pad_a)
set filetype=binary
tran 2n 10.5u 0 5n
write short.raw v(pad_a)
.endc
.end
