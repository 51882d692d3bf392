* sar10 bottom-plate switch slice, one per bit and one for the dummy unit

.subckt sar10_bpswitch bot vin vref tgn tgp conv convb dac vdd vss
+ wtg=0.3u ngtg=1 wp=0.3u wn=0.3u

* sampling transmission gate
* Width scaled with the bit so every bit settles with the same time constant.
* The MSB needs 12u for 5 kohm at 0.6 V, ss, 1.08 V, -20 C.
XTN vin tgn bot vss sg13_lv_nmos w={wtg} l=0.13u ng={ngtg}
XTP vin tgp bot vdd sg13_lv_pmos w={wtg} l=0.13u ng={ngtg}

* half-size dummies on the array side
XDN bot tgp bot vss sg13_lv_nmos w={wtg/2} l=0.13u ng={ngtg}
XDP bot tgn bot vdd sg13_lv_pmos w={wtg/2} l=0.13u ng={ngtg}

* reference and ground switches
XSP bot pg vref vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XSN bot ng vss vss sg13_lv_nmos w={wn} l=0.13u ng=1

* break-before-make
* pg = NAND(conv, dac, not ng) and ng = NOR(convb, dac, not pg), so each
* switch waits for the other to be off.
XA1N pg conv a1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XA2N a1 dac a2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XA3N a2 nb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XA1P pg conv vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XA2P pg dac vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XA3P pg nb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XO1P o1 convb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XO2P o2 dac o1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XO3P ng pb o2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XO1N ng convb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XO2N ng dac vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XO3N ng pb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* feedback inverters
XFNN nb ng vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XFNP nb ng vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XFPN pb pg vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XFPP pb pg vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

.ends sar10_bpswitch
