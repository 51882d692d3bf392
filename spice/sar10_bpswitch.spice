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

* switch gates
* The ground switch has a gate of its own, ng, which rises through a long PMOS (XGL). A cleared
* plate therefore floats for 1 to 3 ns (2 to 6 ns at ss) before it falls, while the plate set on the
* same edge has begun to rise, and the fall no longer drags that plate below ground. The delay comes
* from ng's own load alone, so it does not depend on the reference switch's width. XGL's gate is on
* vss and a short PMOS switches it, because a long gate on dac coupled dac's edge into ng.
XIN dacb dac vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 16u of switch gate within 0.1 ns
XIP dacb dac vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XGN ng dac vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; ground switch off before dacb turns the reference switch on
XGP gm dac vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; far stronger than XGL
XGL ng vss gm vdd sg13_lv_pmos w={(wn+2u)/8} l=1u ng=1 ; w/l follows ng's load, XSN and XGC, for the same delay in every slice
XGC vdd ng vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ; about 4 fF, so XGN's charge as it turns off moves ng by 0.11 V, not 0.5 V, in bits 3 to 0

* reference and ground switches, each behind a series switch on the plate side
* The series switches follow the driver's rail lines, so the plate reaches vref or ground only once
* every transmission gate is open, and ground after the MSB plate has reached vref. The switches
* behind them follow dac, which takes the MSB trial at the sampling instant itself. Their gate
* charge therefore lands on the inner nodes psw and nsw, not on a plate that is still being sampled.
* Twice the width keeps the path within 1.5 times the switch alone.
XSQ bot railb psw vdd sg13_lv_pmos w={2*wp} l=0.13u ng=1
XSP psw dacb vref vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XSR bot rail nsw vss sg13_lv_nmos w={2*wn} l=0.13u ng=1
XSN nsw ng vss vss sg13_lv_nmos w={wn} l=0.13u ng=1

.ends sar10_bpswitch
