four two-pole loops named as the pair's loop bench writes them
* each amplifier is A(s) = gm1 * 1e6 / ((1 + s/p1)(1 + s/p2)), p1 = 1 kHz, p2 = 1 MHz
* a: followers at A = 1000 and 2000; dm: A = 4000 behind a divider of 1/2 (Rf = Rin); cm: A = 3000
.subckt twopole inp inn out gm1=1m
G1 0 n1 inp inn {gm1}
R1 n1 0 1meg
C1 n1 0 159.1549p
G2 0 n2 n1 0 1m
R2 n2 0 1k
C2 n2 0 159.1549p
E1 out 0 n2 0 1
.ends

Vp p 0 dc 0.9
Xa p in_a drv_a twopole gm1=1m
Vinj_a in_a drv_a dc 0 ac 0
Iinj_a 0 in_a dc 0 ac 0
Xb p in_b drv_b twopole gm1=2m
Vinj_b in_b drv_b dc 0 ac 0
Iinj_b 0 in_b dc 0 ac 0
Xdm 0 sum drv_dm twopole gm1=4m
Vinj_dm in_dm drv_dm dc 0 ac 0
Iinj_dm 0 in_dm dc 0 ac 0
Rf in_dm sum 10k
Rin sum 0 10k
Xcm p in_cm drv_cm twopole gm1=3m
Vinj_cm in_cm drv_cm dc 0 ac 0
Iinj_cm 0 in_cm dc 0 ac 0

.control
set num_threads=1
foreach loop a b dm cm
  alter Vinj_$loop acmag=1
  ac dec 50 1 1g
  let loop_drive = v(drv_$loop)
  let loop_input = v(in_$loop)
  let loop_branch = i(Vinj_$loop)
  let loop_sum = v(sum)
  settype notype loop_drive loop_input loop_branch loop_sum
  write {$loop}_v.raw loop_drive loop_input loop_branch loop_sum
  alter Vinj_$loop acmag=0
  alter Iinj_$loop acmag=1
  ac dec 50 1 1g
  let loop_drive = v(drv_$loop)
  let loop_input = v(in_$loop)
  let loop_branch = i(Vinj_$loop)
  settype notype loop_drive loop_input loop_branch
  write {$loop}_i.raw loop_drive loop_input loop_branch
  alter Iinj_$loop acmag=0
end
.endc
.end
