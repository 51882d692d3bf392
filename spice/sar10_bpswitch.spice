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
* The ground switch has a gate of its own, ng, which rises through a long PMOS. A cleared plate
* therefore floats for 1 to 3 ns (2 to 6 ns at ss, longest in the small slices) before it falls,
* while the plate set on the same edge has begun to rise, and the fall no longer drags that plate
* below ground. The delay comes from ng's own load alone, so it does not depend on the reference
* switch's width.
XIN dacb dac vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 16u of switch gate within 0.1 ns
XIP dacb dac vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XGN ng dac vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; ground switch off before dacb turns the reference switch on
XGP ng dac vdd vdd sg13_lv_pmos w={max(0.15u, wn/8)} l={max(0.15u, wn/8)*8u/wn} ng=1 ; w/l of wn/8u, so the delay follows ng's load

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
