.subckt runab_ctrl_inverter a y vdd vss
* minimum hv devices, pmos twice as wide for its lower mobility
XMN y a vss vss sg13_hv_nmos w=0.6u l=0.45u
XMP y a vdd vdd sg13_hv_pmos w=1.2u l=0.4u
.ends runab_ctrl_inverter

.subckt runab_ctrl_driver a y vdd vss
* twice the inverter, for the switch gates and the power-down lines
XMN y a vss vss sg13_hv_nmos w=1.2u l=0.45u
XMP y a vdd vdd sg13_hv_pmos w=2.4u l=0.4u
.ends runab_ctrl_driver

.subckt runab_ctrl_nand2 a b y vdd vss
* series nmos doubled to match the inverter
XMNA y a mid vss sg13_hv_nmos w=1.2u l=0.45u
XMNB mid b vss vss sg13_hv_nmos w=1.2u l=0.45u
* parallel pmos as in the inverter
XMPA y a vdd vdd sg13_hv_pmos w=1.2u l=0.4u
XMPB y b vdd vdd sg13_hv_pmos w=1.2u l=0.4u
.ends runab_ctrl_nand2

.subckt runab_ctrl_nand3 a b c y vdd vss
* series nmos tripled to match the inverter
XMNA y a mid1 vss sg13_hv_nmos w=1.8u l=0.45u
XMNB mid1 b mid2 vss sg13_hv_nmos w=1.8u l=0.45u
XMNC mid2 c vss vss sg13_hv_nmos w=1.8u l=0.45u
* parallel pmos as in the inverter
XMPA y a vdd vdd sg13_hv_pmos w=1.2u l=0.4u
XMPB y b vdd vdd sg13_hv_pmos w=1.2u l=0.4u
XMPC y c vdd vdd sg13_hv_pmos w=1.2u l=0.4u
.ends runab_ctrl_nand3

.subckt runab_ctrl_nor3 a b c y vdd vss
* parallel nmos as in the inverter
XMNA y a vss vss sg13_hv_nmos w=0.6u l=0.45u
XMNB y b vss vss sg13_hv_nmos w=0.6u l=0.45u
XMNC y c vss vss sg13_hv_nmos w=0.6u l=0.45u
* series pmos tripled to match the inverter
XMPA y a mid1 vdd sg13_hv_pmos w=3.6u l=0.4u
XMPB mid1 b mid2 vdd sg13_hv_pmos w=3.6u l=0.4u
XMPC mid2 c vdd vdd sg13_hv_pmos w=3.6u l=0.4u
.ends runab_ctrl_nor3

.subckt runab_ctrl_delay a y vdd vss
* slow rise and fast fall, so an input pulse shorter than the delay never reaches y

* minimum switch
XMN1 slow a tail vss sg13_hv_nmos w=0.3u l=0.45u
* current limit, with the capacitor about 50 ns at ss, 3.0 V, -40 C
* gates tied to vdd, because with the input on them the operating point
* did not converge at -40 C
XMN2 tail vdd limit vss sg13_hv_nmos w=0.3u l=10u
XMN3 limit vdd vss vss sg13_hv_nmos w=0.3u l=10u
* full-size pull-up for the fast edge
XMP slow a vdd vdd sg13_hv_pmos w=1.2u l=0.4u
* gate capacitor, sets the delay
XMC vss slow vss vss sg13_hv_nmos w=7u l=6u

* weak pull-down stretches the gn fall to a few ns, so that the channel charge
* of a series switch drains into its source rather than into mux_out
XMNO y slow vss vss sg13_hv_nmos w=0.3u l=2u
* strong pull-up, the rise is already slow at its input
XMPO y slow vdd vdd sg13_hv_pmos w=2.4u l=0.4u
.ends runab_ctrl_delay

.subckt runab_ctrl sel1 sel0 en gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 sh0 sh1 sh2 sh3 pd pdb vdd vss

* en pull-down
* ten 10 um long minimum-width nmos in series hold the current near 1 uA while en is driven high
XMPD1 en vdd pull1 vss sg13_hv_nmos w=0.3u l=10u
XMPD2 pull1 vdd pull2 vss sg13_hv_nmos w=0.3u l=10u
XMPD3 pull2 vdd pull3 vss sg13_hv_nmos w=0.3u l=10u
XMPD4 pull3 vdd pull4 vss sg13_hv_nmos w=0.3u l=10u
XMPD5 pull4 vdd pull5 vss sg13_hv_nmos w=0.3u l=10u
XMPD6 pull5 vdd pull6 vss sg13_hv_nmos w=0.3u l=10u
XMPD7 pull6 vdd pull7 vss sg13_hv_nmos w=0.3u l=10u
XMPD8 pull7 vdd pull8 vss sg13_hv_nmos w=0.3u l=10u
XMPD9 pull8 vdd pull9 vss sg13_hv_nmos w=0.3u l=10u
XMPD10 pull9 vdd vss vss sg13_hv_nmos w=0.3u l=10u

* enable and power-down
Xenb en enb vdd vss runab_ctrl_inverter
Xpdb enb pdb vdd vss runab_ctrl_driver
Xpd pdb pd vdd vss runab_ctrl_driver

* select gated by enable
* the nand2 is the only load on a select pin, so a floating pin draws nothing while en is low
Xs0b sel0 pdb sel0b vdd vss runab_ctrl_nand2
Xs1b sel1 pdb sel1b vdd vss runab_ctrl_nand2
Xs0t sel0b sel0t vdd vss runab_ctrl_inverter
Xs1t sel1b sel1t vdd vss runab_ctrl_inverter

* decoder, active-low requests
Xreq0 pdb sel1b sel0b request0b vdd vss runab_ctrl_nand3
Xreq1 pdb sel1b sel0t request1b vdd vss runab_ctrl_nand3
Xreq2 pdb sel1t sel0b request2b vdd vss runab_ctrl_nand3
Xreq3 pdb sel1t sel0t request3b vdd vss runab_ctrl_nand3

* another channel still on
Xbusy0 gp1 gp2 gp3 busy0 vdd vss runab_ctrl_nand3
Xbusy1 gp0 gp2 gp3 busy1 vdd vss runab_ctrl_nand3
Xbusy2 gp0 gp1 gp3 busy2 vdd vss runab_ctrl_nand3
Xbusy3 gp0 gp1 gp2 busy3 vdd vss runab_ctrl_nand3

* series gates
* gn rises only when requested, every other channel is open and the own shunt is open
Xgo0 request0b busy0 sh0 go0 vdd vss runab_ctrl_nor3
Xgo1 request1b busy1 sh1 go1 vdd vss runab_ctrl_nor3
Xgo2 request2b busy2 sh2 go2 vdd vss runab_ctrl_nor3
Xgo3 request3b busy3 sh3 go3 vdd vss runab_ctrl_nor3
Xgn0 go0 gn0 vdd vss runab_ctrl_delay
Xgn1 go1 gn1 vdd vss runab_ctrl_delay
Xgn2 go2 gn2 vdd vss runab_ctrl_delay
Xgn3 go3 gn3 vdd vss runab_ctrl_delay
Xgp0 gn0 gp0 vdd vss runab_ctrl_driver
Xgp1 gn1 gp1 vdd vss runab_ctrl_driver
Xgp2 gn2 gp2 vdd vss runab_ctrl_driver
Xgp3 gn3 gp3 vdd vss runab_ctrl_driver

* shunt gates
* sh opens with the request and closes only after the own pmos, and so the nmos, is off
Xshn0 request0b gp0 shunt0b vdd vss runab_ctrl_nand2
Xshn1 request1b gp1 shunt1b vdd vss runab_ctrl_nand2
Xshn2 request2b gp2 shunt2b vdd vss runab_ctrl_nand2
Xshn3 request3b gp3 shunt3b vdd vss runab_ctrl_nand2
Xshi0 shunt0b shunt0 vdd vss runab_ctrl_inverter
Xshi1 shunt1b shunt1 vdd vss runab_ctrl_inverter
Xshi2 shunt2b shunt2 vdd vss runab_ctrl_inverter
Xshi3 shunt3b shunt3 vdd vss runab_ctrl_inverter
Xsh0 shunt0 sh0 vdd vss runab_ctrl_delay
Xsh1 shunt1 sh1 vdd vss runab_ctrl_delay
Xsh2 shunt2 sh2 vdd vss runab_ctrl_delay
Xsh3 shunt3 sh3 vdd vss runab_ctrl_delay

.ends runab_ctrl
