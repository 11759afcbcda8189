runab follower model, tone through the 2 kOhm source

.include @header@
.include @netlist@

.model follower runab_follower gm1=@gm1@ imax=@imax@ r1=@r1@ c1=@c1@ f2=@f2@
+ vmin=@vmin@ vmax=@vmax@ vsoft=@vsoft@ vcm0=@vcm0@ k2=@k2@ k3=@k3@ ctail=@ctail@ a3=@a3@ e2=@e2@

* supplies of the pad stage
Vdd vdd 0 {vdd}
Vss vss 0 0

* model in place of the op amp and bias
Namp inp out out follower

* tone from a 2 kOhm source
Vin source 0 sin(@centre@ @amplitude@ @frequency@)
Rsource source inp 2k

* pad stage and board load
Xpad out pad vdd vss runab_pad
Cload pad 0 7.5p
Rload pad board 100k
Vboard board 0 1.5

* wiring of the macro outside the op amp, bias and pad stage, from its flat extraction
* (signoff run signoff/runab_port.toml, pex, read by make wiring)
XCinp inp vss cparasitic c=23.1f
XCout out vss cparasitic c=2.7f

.control
pre_osdi @osdi@
set num_threads=1
save pad
tran @step@ @stop@ 0 @step@
write follower_tone.raw v(pad)
.endc

.end
