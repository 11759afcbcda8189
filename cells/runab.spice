.subckt runab in0 in1 in2 in3 sel1 sel0 en iref pad vdd vss

Xctrl sel1 sel0 en gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 pd pdb vdd vss runab_ctrl
Xmux in0 in1 in2 in3 mux_out gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 vdd vss runab_mux
Xbias iref pbias pd pdb vdd vss runab_bias
Xamp mux_out out out pbias pd pdb vdd vss runab_opamp
Xpad out pad vdd vss runab_pad

.ends runab
