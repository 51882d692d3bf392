* sar10 bottom-plate switch slice of the MSB, gated by conv within the slice

.subckt sar10_msbswitch bot vin vref tgn tgp conv convb dac vdd vss
+ wtg=32u ngtg=8 wp=32u wn=16u

* sampling transmission gate
* 32u for 2.1 kohm at 0.55 V, ss, 1.08 V, -20 C (sar10_core)
XTN vin tgn bot vss sg13_lv_nmos w={wtg} l=0.13u ng={ngtg}
XTP vin tgp bot vdd sg13_lv_pmos w={wtg} l=0.13u ng={ngtg}

* half-size dummies on the array side
XDN bot tgp bot vss sg13_lv_nmos w={wtg/2} l=0.13u ng={ngtg}
XDP bot tgn bot vdd sg13_lv_pmos w={wtg/2} l=0.13u ng={ngtg}

* reference and ground switches
XSP bot pg vref vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XSN bot ng vss vss sg13_lv_nmos w={wn} l=0.13u ng=1

* switch gates, pg = NAND(conv, dac) and ng = NOR(convb, dac)
* The MSB trial arrives with the edge that opens the top plate, so this slice holds its switches
* off until conv shows every transmission gate open. The other bits change only while conv is
* high and share the gated rails of sar10_smpdriver instead.
* The slow edge of each gate is the one that turns its switch on: the NAND falls through a
* series pair and the NOR rises through one, while both turn off through a single device.
* That skew keeps the vref and ground switches from overlapping when dac changes, so the
* slice needs no break-before-make loop of its own.
* The NOR's rise is also held back by a long XO2P, so when the MSB is cleared its plate floats
* for about 1.2 ns (2 ns at ss) before it falls. Bit 8, set on the same edge, is then already
* rising and the fall no longer drags it below ground (doc/notes/bottom-plate-excursions.md).
XA1N pg conv a1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; series pair, the MSB plate reaches vref before the ground rail closes
XA2N a1 dac vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XA1P pg conv vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; one device turns the PMOS switch off
XA2P pg dac vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XO1P o1 convb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; series pair, XO2P sets the rise
XO2P ng dac o1 vdd sg13_lv_pmos w=1u l=1.5u ng=1 ; the MSB plate half way down 1.6 ns after dac falls at ff, 2.8 ns at ss
XO1N ng convb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; one device turns the NMOS switch off
XO2N ng dac vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

.ends sar10_msbswitch
