runab follower model open loop with the pad stage and load, two-run injection

.include @header@
.include @netlist@

.model follower runab_follower gm1=@gm1@ imax=@imax@ r1=@r1@ c1=@c1@ f2=@f2@
+ vmin=@vmin@ vmax=@vmax@ vsoft=@vsoft@ vcm0=@vcm0@ k2=@k2@ k3=@k3@ ctail=@ctail@ a3=@a3@ e2=@e2@

* supplies of the pad stage
Vdd vdd 0 {vdd}
Vss vss 0 0

* model in place of the op amp and bias
Namp inp fb_in fb_drv follower

* input from a 2 kOhm source
Vin source 0 @level@
Rsource source inp 2k

* pad stage and board load
Xpad fb_drv pad vdd vss runab_pad
Cload pad 0 7.5p
Rload pad board 100k
Vboard board 0 1.5

* wiring of the macro outside the op amp, bias and pad stage, from its flat extraction
* (signoff run signoff/runab_port.toml, pex, read by make wiring)
XCinp inp vss cparasitic c=23.1f
XCout fb_drv vss cparasitic c=2.7f

* loop break between out and inn
Vinj fb_in fb_drv dc 0 ac 1
Iinj 0 fb_in dc 0 ac 0

.control
pre_osdi @osdi@
set num_threads=1
save fb_drv fb_in vinj#branch

ac dec 20 1 1e9
write follower_loop_v.raw v(fb_drv) v(fb_in) i(Vinj)

alter Vinj acmag=0
alter Iinj acmag=1
ac dec 20 1 1e9
write follower_loop_i.raw v(fb_drv) v(fb_in) i(Vinj)
.endc

.end
