* sar10 top-plate reset pair, C(ref) and bootstrapped gate driver

.subckt sar10_topreset top ref vcm rst vdd vss

* reset switches
* Both switches share one gate, so their injection cancels between top and ref. Minimum length
* leaks least here, because the halo doping raises the threshold of short devices.
XSWT top gate vcm vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 0.30 kohm at ss, 0.12 mV droop at ff (topreset bench, schematic)
XSWR ref gate vcm vss sg13_lv_nmos w=4u l=0.13u ng=2 ; identical to the top switch

* reference capacitor
* The bottom plate of C(ref) goes to vss rather than to a switched line, so it needs none of the
* series units of the array, and four large devices keep the simulation light.
XCR1 ref vss cap_cmim w=24.63u l=24.63u ; four make 3.656 pF, with 20 fF of wire as the top plate: 1087.5 Cu and 240 fF
XCR2 ref vss cap_cmim w=24.63u l=24.63u ; four make 3.656 pF, with 20 fF of wire as the top plate: 1087.5 Cu and 240 fF
XCR3 ref vss cap_cmim w=24.63u l=24.63u ; four make 3.656 pF, with 20 fF of wire as the top plate: 1087.5 Cu and 240 fF
XCR4 ref vss cap_cmim w=24.63u l=24.63u ; four make 3.656 pF, with 20 fF of wire as the top plate: 1087.5 Cu and 240 fF

* reset inverse
XINVN rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives 3 um of gate within 50 ps
XINVP rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the NMOS for equal edges

* boost capacitor
* While rst is low the capacitor charges to vdd with its lower plate (boot) at vss. While rst is
* high it sits between vcm and the gate, which then reaches about 0.93 (vdd + vcm), so each
* switch sees nearly vdd from gate to source whatever the corner.
XCB lift boot cap_cmim w=14u l=14u ; 296 fF, ten times the gate load

* well selection
* The boosted-side PMOS wells follow the higher of vdd and lift. At the first release after power-up
* the capacitor holds only vdd - vcm, so lift drops 0.6 V below vdd for a few nanoseconds, and a well
* tied to lift would forward-bias the precharge source.
XWVDD well lift vdd well sg13_lv_pmos w=0.3u l=0.13u ng=1 ; only charges the well, minimum size
XWLFT well vdd lift well sg13_lv_pmos w=0.3u l=0.13u ng=1 ; only charges the well, minimum size

* precharge
XPCH lift gate vdd well sg13_lv_pmos w=0.5u l=0.13u ng=1 ; refills 296 fF within 10 ns
XNBOT boot hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; empties the boot node within 0.1 ns

* boot hold
* The boot node stays grounded for about 0.3 ns after rst rises. Without that delay the first
* charge sharing into the gate comes out of the boot node and pulls it 0.5 V below ground. At the
* release, hold rises after one gate delay as rstb does.
XDLN late rstb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ; long channel for the delay
XDLP late rstb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ; long channel for the delay
XHN1 hold rst stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ; series pair, twice the inverter NMOS
XHN2 stack late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; series pair, twice the inverter NMOS
XHP1 hold rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; raises hold as fast as rstb rises
XHP2 hold late vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; acts only after rst has fallen

* boost
* The transfer PMOS gate (pass) is pulled to the boot node rather than to vss, which keeps its
* gate-source voltage at vdd instead of vdd + vcm.
XPTR gate pass lift well sg13_lv_pmos w=1u l=0.13u ng=1 ; shares the boost charge within 0.5 ns
XNBIN boot gate vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lifts the boot node to vcm within 0.5 ns
XNPAS pass rst boot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; the pass node is only 2 fF
XPPAS pass rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; the pass node is only 2 fF

* release
* The cascode NMOS, gate at vdd, keeps the boosted gate voltage off the lower device, whose gate
* sits at 0 V while the switch gate is at vdd + vcm.
XNCAS gate vdd mid vss sg13_lv_nmos w=2u l=0.13u ng=1 ; gate reaches vcm 0.17 ns after rst (topreset, ss, schematic)
XNREL mid rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same width as the cascode

.ends sar10_topreset
