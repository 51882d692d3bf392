* sar10 bottom-plate switch slice, bits 8 to 0

.subckt sar10_bpswitch bot vin vref railb rail tgn tgp dac vdd vss
+ wtg=0.3u ngtg=1 wp=0.3u wn=0.3u

* sampling transmission gate
* Sized from its resistance at 0.55 V, ss, 1.08 V, -20 C, where both devices are near threshold,
* for a time constant near 7.5 ns on the plate's extracted load (sar10_core).
XTN vin tgn bot vss sg13_lv_nmos w={wtg} l=0.13u ng={ngtg}
XTP vin tgp bot vdd sg13_lv_pmos w={wtg} l=0.13u ng={ngtg}

* half-size dummies on the array side
XDN bot tgp bot vss sg13_lv_nmos w={wtg/2} l=0.13u ng={ngtg}
XDP bot tgn bot vdd sg13_lv_pmos w={wtg/2} l=0.13u ng={ngtg}

* switch gate
XIN dacb dac vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 16u and 8u of switch gate within 0.1 ns
XIP dacb dac vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* reference and ground switches, each behind a series switch on the plate side
* The series switches follow the driver's rail lines, so the plate reaches vref or ground only once
* every transmission gate is open, and ground after the MSB plate has reached vref. The switches
* behind them follow dac, which takes the MSB trial at the sampling instant itself. Their gate
* charge therefore lands on the inner nodes psw and nsw, not on a plate that is still being sampled.
* Twice the width keeps the path within 1.5 times the switch alone.
XSQ bot railb psw vdd sg13_lv_pmos w={2*wp} l=0.13u ng=1
XSP psw dacb vref vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XSR bot rail nsw vss sg13_lv_nmos w={2*wn} l=0.13u ng=1
XSN nsw dacb vss vss sg13_lv_nmos w={wn} l=0.13u ng=1

.ends sar10_bpswitch
