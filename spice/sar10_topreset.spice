* sar10 top-plate reset pair, C(ref) and bootstrapped gate driver

.subckt sar10_topreset top ref vcm vref rst vdd vss

* reset switches
* Both switches share one gate, so their injection cancels between top and ref. Minimum length
* leaks least here, because the halo doping raises the threshold of short devices.
XSWT top gate vcm vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 0.42 kohm at ss, 0.12 mV droop at ff (topreset bench, schematic)
XSWR ref gate vcm vss sg13_lv_nmos w=4u l=0.13u ng=2 ; identical to the top switch

* reference capacitor
* The bottom plate of C(ref) goes to vss rather than to a switched line, so it needs none of the
* series units of the array, and four large devices keep the simulation light.
XCR1 ref vss cap_cmim w=28.14u l=28.14u ; four make 4.77 pF, the extracted top plate at tt (doc/notes/array-extraction.md)
XCR2 ref vss cap_cmim w=28.14u l=28.14u ; four make 4.77 pF, the extracted top plate at tt (doc/notes/array-extraction.md)
XCR3 ref vss cap_cmim w=28.14u l=28.14u ; four make 4.77 pF, the extracted top plate at tt (doc/notes/array-extraction.md)
XCR4 ref vss cap_cmim w=28.14u l=28.14u ; four make 4.77 pF, the extracted top plate at tt (doc/notes/array-extraction.md)

* reset inverse
XINVN rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives 3 um of gate within 50 ps
XINVP rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the NMOS for equal edges

* boost capacitor
* While rst is low the capacitor holds vcm, with its upper plate (lift) precharged to vcm and its
* lower plate (boot) at vss. While rst is high boot is driven to vref, so the gate reaches about
* 0.95 (vcm + vref), 1.40 to 1.42 V at every corner. A boost from vdd would reach 1.69 V at ff and
* follow every kick of the vcm line, past the 1.65 V of the oxide (doc/notes/topreset-gate-stress.md).
XCB lift boot cap_cmim w=14u l=14u ; 296 fF, ten times the gate load

* well selection
* The boosted-side PMOS wells follow the higher of vdd and lift.
XWVDD well lift vdd well sg13_lv_pmos w=0.3u l=0.13u ng=1 ; only charges the well, minimum size
XWLFT well vdd lift well sg13_lv_pmos w=0.3u l=0.13u ng=1 ; only charges the well, minimum size
XCW well vss cap_cmim w=5u l=5u ; 38 fF, holds the well while lift swings, which alone pushed it 0.4 V past lift

* boot hold
* The boot node stays grounded for about 0.3 ns after rst rises, so the gate first shares the
* charge of lift with both plates defined. At the release, hold rises after one gate delay as
* rstb does.
XDLN late rstb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ; long channel for the delay
XDLP late rstb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ; long channel for the delay
XHN1 hold rst stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ; series pair, twice the inverter NMOS
XHN2 stack late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; series pair, twice the inverter NMOS
XHP1 hold rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; raises hold as fast as rstb rises
XHP2 hold late vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; acts only after rst has fallen

* boot driver
XNBOT boot hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; empties the boot node within 0.1 ns
XPBOT boot hold vref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; lifts boot to vref, a line the array does not kick at sampling start

* precharge
* lift is refilled from vcm only after the switches are off, so the charge that comes back from
* lift never lands on vcm while top and ref still follow it.
XSEN settle late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; settle rises about 0.3 ns after the release
XSEP settle late vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; settle rises about 0.3 ns after the release
XPCN lift settle vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 ; precharges lift to vcm in place of vdd

* keeper
* In a reset held from power-up no release has charged the capacitor, and leakage takes lift to
* about 0.3 V. The keeper holds lift within a threshold of vdd while rst is high and lift is below
* vdd, so the first release does not drive lift 0.5 V below ground.
XKPS keep rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; on only while rst is high
XKPD lift lift keep well sg13_lv_pmos w=0.3u l=0.13u ng=1 ; diode, off once lift is boosted above vdd

* transfer
XPTR gate rstb lift well sg13_lv_pmos w=1u l=0.13u ng=1 ; gate on rstb, since lift stays below 1.65 V with its gate at vss

* release
* The cascode NMOS, gate at vdd, keeps the boosted gate voltage off the lower device.
XNCAS gate vdd mid vss sg13_lv_nmos w=2u l=0.13u ng=1 ; gate reaches vcm 0.17 ns after rst (topreset, ss, schematic)
XNREL mid rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same width as the cascode

.ends sar10_topreset
