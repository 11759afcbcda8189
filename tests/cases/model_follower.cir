follower model alone: loop broken by voltage and current injection, a slewing step, the open-loop swing
* A0 = gm1·r1 = 5000, p1 = 1/(2π·r1·c1) = 7.958 kHz, p2 = 100 MHz, slew imax/c1 = 10 V/us
.model follower runab_follower gm1=500u imax=20u r1=10meg c1=2p f2=100meg
+ vmin=0.05 vmax=3.2 vsoft=25m vcm0=0.9 k2=0 k3=0

* open loop at 0.9 V
Vp inp 0 dc 0.9
Namp inp fb_in fb_drv follower
Rload fb_drv 0 100k
Vinj fb_in fb_drv dc 0 ac 1
Iinj 0 fb_in dc 0 ac 0

* follower on the step of runab.model
Vstep source 0 pulse(0.3 1.5 100n 1n 1n 500n 1)
Rsource source step_in 2k
Nstep step_in step_out step_out follower
Cstep step_out 0 7.5p

* open-loop swing, inn at 0.9 V
Vcentre sweep_inn 0 0.9
Vdiff sweep_inp sweep_inn 0
Nsweep sweep_inp sweep_inn sweep_out follower
Rsweep sweep_out 0 100k

.control
pre_osdi runab_follower.osdi
set num_threads=1

ac dec 20 1 1e9
write model_loop_v.raw v(fb_drv) v(fb_in) i(Vinj)
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 20 1 1e9
write model_loop_i.raw v(fb_drv) v(fb_in) i(Vinj)

tran 0.5n 1.2u 0 0.5n
write model_step.raw v(step_out)

dc Vdiff -2m 2m 10u
write model_swing.raw v(sweep_out)
.endc

.end
