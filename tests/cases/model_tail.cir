follower model alone: the step of runab.model with and without the tail's capacitance, the transconductor at DC
.model plain runab_follower gm1=500u imax=20u r1=10meg c1=2p f2=100meg
+ vmin=0.05 vmax=3.2 vsoft=25m vcm0=0.9 k2=0 k3=0 ctail=0 a3=0
.model tail runab_follower gm1=500u imax=20u r1=10meg c1=2p f2=100meg
+ vmin=0.05 vmax=3.2 vsoft=25m vcm0=0.9 k2=0 k3=0 ctail=0.2p a3=0

* r1 of 10 kOhm keeps the first node at r1·i1, inside the clamp
.model pair runab_follower gm1=500u imax=20u r1=10k c1=2p f2=100meg
+ vmin=-1 vmax=1 vsoft=25m vcm0=0.9 k2=0.03 k3=-0.02 ctail=0.2p a3=0.15

* followers on the step of runab.model
Vstep source 0 pulse(0.3 1.5 100n 1n 1n 500n 1)
Rplain source plain_in 2k
Nplain plain_in plain_out plain_out plain
Cplain plain_out 0 7.5p
Rtail source tail_in 2k
Ntail tail_in tail_out tail_out tail
Ctail tail_out 0 7.5p

* open loop, inn at 0.9 V
Vcentre pair_inn 0 0.9
Vdiff pair_inp pair_inn 0
Npair pair_inp pair_inn pair_out pair
Rpair pair_out 0 100k

* newton stops within reltol, which leaves 0.1 % of the output where the tanh is steep
.option reltol=1e-6

.control
pre_osdi runab_follower.osdi
set num_threads=1

tran 0.5n 1.2u 0 0.5n
write model_tail_step.raw v(plain_out) v(tail_out)

dc Vdiff -200m 200m 2m
write model_tail_pair.raw v(pair_out)
.endc

.end
