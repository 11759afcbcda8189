.subckt runab_mux_gate a b gn gp vdd vss
* wide nmos carries the whole 0.3 to 1.5 V range, 200 ohm or less at ss, 3.0 V, 85 C
* narrower gates leave more distortion from the op amp input capacitance, wider ones from the junctions
XMN a gn b vss sg13_hv_nmos w=32u l=0.45u ng=4
* small pmos, because at 3.0 V it barely conducts and a wide one adds distortion with its charge
XMP a gp b vdd sg13_hv_pmos w=4u l=0.4u
.ends runab_mux_gate

.subckt runab_mux_channel in mid out gn gp sh vdd vss
Xa in mid gn gp vdd vss runab_mux_gate
Xb mid out gn gp vdd vss runab_mux_gate
* shunt well under the off-gate impedance at 10 MHz, small for its junction on mid
XMS mid sh vss vss sg13_hv_nmos w=1u l=0.45u
.ends runab_mux_channel

.subckt runab_mux in0 in1 in2 in3 out gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 vdd vss
X0 in0 mid0 out gn0 gp0 sh0 vdd vss runab_mux_channel
X1 in1 mid1 out gn1 gp1 sh1 vdd vss runab_mux_channel
X2 in2 mid2 out gn2 gp2 sh2 vdd vss runab_mux_channel
X3 in3 mid3 out gn3 gp3 sh3 vdd vss runab_mux_channel
.ends runab_mux
