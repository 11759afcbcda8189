two-pole follower broken by voltage and current injection
* A(s) = 1000/((1 + s/p1)(1 + s/p2)) with p1 = 1 kHz (R1, C1) and p2 = 1 MHz (R2, C2)
Vp inp 0 dc 0.9
G1 0 n1 inp fb_in 1m
R1 n1 0 1meg
C1 n1 0 159.1549p
G2 0 n2 n1 0 1m
R2 n2 0 1k
C2 n2 0 159.1549p
E1 nout 0 n2 0 1

* first pass near-ideal, second pass with the break loaded (Rout = 1k, Rin = 2k)
Rout nout fb_drv 1m
Rin fb_in 0 1e12

Vinj fb_in fb_drv dc 0 ac 1
Iinj 0 fb_in dc 0 ac 0

.control
set num_threads=1
ac dec 50 1 1g
write loop_v.raw v(fb_drv) v(fb_in) i(Vinj)
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 50 1 1g
write loop_i.raw v(fb_drv) v(fb_in) i(Vinj)
ac dec 20 1 1g
write coarse_i.raw v(fb_drv) v(fb_in) i(Vinj)

alter Rout 1k
alter Rin 2k
alter Vinj acmag=1
alter Iinj acmag=0
ac dec 50 1 1g
write loaded_v.raw v(fb_drv) v(fb_in) i(Vinj)
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 50 1 1g
write loaded_i.raw v(fb_drv) v(fb_in) i(Vinj)
.endc
.end
