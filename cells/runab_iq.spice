.subckt runab_iq ip in qp qn sel en iref vocm padp padn vdd vss

* channel 0 carries I and channel 1 Q; channels 2 and 3 stay open with their shunts closed
Xctrl vss sel en gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 pd pdb vdd vss runab_ctrl
Xmuxp ip qp vss vss mux_p gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 vdd vss runab_mux
Xmuxn in qn vss vss mux_n gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 vdd vss runab_mux
Xbias iref pbias pd pdb vdd vss runab_bias
Xfollowerp mux_p follower_p follower_p pbias pd pdb vdd vss runab_iq_follower
Xfollowern mux_n follower_n follower_n pbias pd pdb vdd vss runab_iq_follower
Xamp sump sumn outp outn outp outn vocm pbias pd pdb vdd vss runab_fda_amp
Xnetwork follower_p follower_n sump sumn outp outn vss runab_fda_network
Xpadp outp padp vdd vss runab_pad
Xpadn outn padn vdd vss runab_pad

* estimated wire loads, on the scale of the port's flat extraction (23 fF on mux_out, 16 fF on
* pbias there); the pair's nets run about twice as far, and pbias reaches five blocks
XCmuxp mux_p vss cparasitic c=30f
XCmuxn mux_n vss cparasitic c=30f
XCfollowerp follower_p vss cparasitic c=30f
XCfollowern follower_n vss cparasitic c=30f
XCsump sump vss cparasitic c=20f
XCsumn sumn vss cparasitic c=20f
* outp and outn run to the network, the pad stage and the averaging resistors
XCoutp outp vss cparasitic c=40f
XCoutn outn vss cparasitic c=40f
XCbias pbias vss cparasitic c=40f

.ends runab_iq
