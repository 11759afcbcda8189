runab_iq loops: each follower on its resistor string, the fda's differential and common-mode loops

.include $ROOT/cells/runab_bias.spice
.include $ROOT/cells/runab_iq_follower.spice
.include $ROOT/cells/runab_fda_amp.spice
.include $ROOT/cells/runab_fda_network.spice
.include $ROOT/cells/runab_pad.spice
.include $ROOT/benches/include/reference.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vss vss 0 0
Xref iref vdd vdd_ref vss bench_iref
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* both inputs at one level from 2 kOhm sources, vocm from the board
.param level=0.9 vocm=1.5
Vip source_p 0 {level}
Vin source_n 0 {level}
Rsource_p inp_a source_p 2k
Rsource_n inp_b source_n 2k
Vocm vocm 0 {vocm}

* bias, followers, network, amplifier
Xbias iref pbias pd pdb vdd vss runab_bias
Xfollower_a inp_a in_a drv_a pbias pd pdb vdd vss runab_iq_follower
Xfollower_b inp_b in_b drv_b pbias pd pdb vdd vss runab_iq_follower
Xnetwork drv_a drv_b sump sumn outp outn vss runab_fda_network
Xamp sump sumn drv_p drv_n outp outn vocm pbias pd pdb vdd vss runab_fda_amp

* estimated wire loads between the blocks, as in the pair's top cell
XCinp_a inp_a vss cparasitic c=30f
XCinp_b inp_b vss cparasitic c=30f
XCdrv_a drv_a vss cparasitic c=30f
XCdrv_b drv_b vss cparasitic c=30f
XCsump sump vss cparasitic c=20f
XCsumn sumn vss cparasitic c=20f
XCoutp outp vss cparasitic c=40f
XCoutn outn vss cparasitic c=40f
XCbias pbias vss cparasitic c=40f

* pad stages and board loads
Xpadp outp padp vdd vss runab_pad
Xpadn outn padn vdd vss runab_pad
Cloadp padp 0 7.5p
Rloadp padp board 100k
Cloadn padn 0 7.5p
Rloadn padn board 100k
Vboard board 0 1.5

* loop breaks: each follower between out and inn, the fda at both outputs
Vinj_a in_a drv_a dc 0 ac 0
Iinj_a 0 in_a dc 0 ac 0
Vinj_b in_b drv_b dc 0 ac 0
Iinj_b 0 in_b dc 0 ac 0
Vinj_p outp drv_p dc 0 ac 0
Iinj_p 0 outp dc 0 ac 0
Vinj_n outn drv_n dc 0 ac 0
Iinj_n 0 outn dc 0 ac 0

.control
set num_threads=1
save v(outp) v(outn) v(drv_a) v(drv_b) v(in_a) v(in_b) v(drv_p) v(drv_n) v(sump) v(sumn)
save vdd#branch vinj_a#branch vinj_b#branch vinj_p#branch vinj_n#branch

op
let out_cm = (v(outp) + v(outn)) / 2
let out_dm = v(outp) - v(outn)
let idd = -i(vdd) * 1e3
echo "out_cm_v = $&out_cm"
echo "out_dm_mv = $&out_dm"
echo "follower_a_v = $&v(drv_a)"
echo "follower_b_v = $&v(drv_b)"
echo "idd_ma = $&idd"

* one follower at a time, then the fda with both halves in opposite phase and in phase;
* each loop takes a voltage run and a current run, with every other source at ac 0
alter Vinj_a acmag=1
ac dec 20 1 1e9
let loop_drive = v(drv_a)
let loop_input = v(in_a)
let loop_branch = i(Vinj_a)
settype notype loop_drive loop_input loop_branch
write a_v.raw loop_drive loop_input loop_branch
alter Vinj_a acmag=0
alter Iinj_a acmag=1
ac dec 20 1 1e9
let loop_drive = v(drv_a)
let loop_input = v(in_a)
let loop_branch = i(Vinj_a)
settype notype loop_drive loop_input loop_branch
write a_i.raw loop_drive loop_input loop_branch
alter Iinj_a acmag=0

alter Vinj_b acmag=1
ac dec 20 1 1e9
let loop_drive = v(drv_b)
let loop_input = v(in_b)
let loop_branch = i(Vinj_b)
settype notype loop_drive loop_input loop_branch
write b_v.raw loop_drive loop_input loop_branch
alter Vinj_b acmag=0
alter Iinj_b acmag=1
ac dec 20 1 1e9
let loop_drive = v(drv_b)
let loop_input = v(in_b)
let loop_branch = i(Vinj_b)
settype notype loop_drive loop_input loop_branch
write b_i.raw loop_drive loop_input loop_branch
alter Iinj_b acmag=0

alter Vinj_p acmag=1
alter Vinj_n acmag=1
alter Vinj_n acphase=180
ac dec 20 1 1e9
let loop_drive = (v(drv_p) - v(drv_n)) / 2
let loop_input = (v(outp) - v(outn)) / 2
let loop_branch = (i(Vinj_p) - i(Vinj_n)) / 2
let loop_sum = (v(sump) - v(sumn)) / 2
settype notype loop_drive loop_input loop_branch loop_sum
write dm_v.raw loop_drive loop_input loop_branch loop_sum
alter Vinj_p acmag=0
alter Vinj_n acmag=0
alter Iinj_p acmag=1
alter Iinj_n acmag=1
alter Iinj_n acphase=180
ac dec 20 1 1e9
let loop_drive = (v(drv_p) - v(drv_n)) / 2
let loop_input = (v(outp) - v(outn)) / 2
let loop_branch = (i(Vinj_p) - i(Vinj_n)) / 2
settype notype loop_drive loop_input loop_branch
write dm_i.raw loop_drive loop_input loop_branch
alter Iinj_p acmag=0
alter Iinj_n acmag=0

alter Vinj_p acmag=1
alter Vinj_n acmag=1
alter Vinj_n acphase=0
ac dec 20 1 1e9
let loop_drive = (v(drv_p) + v(drv_n)) / 2
let loop_input = (v(outp) + v(outn)) / 2
let loop_branch = (i(Vinj_p) + i(Vinj_n)) / 2
settype notype loop_drive loop_input loop_branch
write cm_v.raw loop_drive loop_input loop_branch
alter Vinj_p acmag=0
alter Vinj_n acmag=0
alter Iinj_p acmag=1
alter Iinj_n acmag=1
alter Iinj_n acphase=0
ac dec 20 1 1e9
let loop_drive = (v(drv_p) + v(drv_n)) / 2
let loop_input = (v(outp) + v(outn)) / 2
let loop_branch = (i(Vinj_p) + i(Vinj_n)) / 2
settype notype loop_drive loop_input loop_branch
write cm_i.raw loop_drive loop_input loop_branch
.endc

.end
