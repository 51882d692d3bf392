* sar10 bottom-plate switch slice, bits 8 to 0

.subckt sar10_bpswitch bot vin vref_sw gnd_sw tgn tgp dac vdd vss
+ wtg=0.3u ngtg=1 wp=0.3u wn=0.3u

* sampling transmission gate
* Width scaled with the bit so every bit settles with the same time constant as the MSB.
XTN vin tgn bot vss sg13_lv_nmos w={wtg} l=0.13u ng={ngtg}
XTP vin tgp bot vdd sg13_lv_pmos w={wtg} l=0.13u ng={ngtg}

* half-size dummies on the array side
XDN bot tgp bot vss sg13_lv_nmos w={wtg/2} l=0.13u ng={ngtg}
XDP bot tgn bot vdd sg13_lv_pmos w={wtg/2} l=0.13u ng={ngtg}

* switch gate
XIN dacb dac vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 16u and 8u of switch gate within 0.1 ns
XIP dacb dac vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* reference and ground switches to the gated rails
* The rails are open while sampling, so the ground switches of bits at zero may stay on then.
* They tie these bottom plates together, all at vin, until conv closes the rails.
XSP bot dacb vref_sw vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XSN bot dacb gnd_sw vss sg13_lv_nmos w={wn} l=0.13u ng=1

.ends sar10_bpswitch
