.subckt runab_iq ip in qp qn sel en iref vocm padp padn vdd vss

* channel 0 carries I and channel 1 Q; channels 2 and 3 stay open with their shunts closed
Xctrl vss sel en gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 pd pdb vdd vss runab_ctrl
Xmuxp ip qp vss vss mux_p gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 vdd vss runab_mux
Xmuxn in qn vss vss mux_n gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 vdd vss runab_mux
Xbias iref pbias pd pdb vdd vss runab_bias
Xfollowerp mux_p follower_p follower_p pbias pd vdd vss runab_iq_follower
Xfollowern mux_n follower_n follower_n pbias pd vdd vss runab_iq_follower
Xfda follower_p follower_n outp outn vocm pbias pd pdb vdd vss runab_fda
Xpadp outp padp vdd vss runab_pad
Xpadn outn padn vdd vss runab_pad

.ends runab_iq
