* sar10 analog core: array, switches, top-plate reset and comparator

.subckt sar10_core vin vref vcm vdda vssa smp top_rst cmp_clk cmp
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim_sign trim6 trim5 trim4 trim3 trim2 trim1 trim0

* comparator, first so that a seed draws the same instance in every deck
* cmp is high when the reference node is above the top plate, which is when vin
* is above the trial level, so the logic keeps the bit.
Xcmp ref top cmp_clk cmp vdda vssa sar10_comparator

* top-plate reset pair and C(ref)
Xreset top ref vcm vref top_rst vdda vssa sar10_topreset

* sampling switch timing
Xdriver smp trim_sign tgn tgp conv convb phase railb rail vdda vssa sar10_smpdriver

* bottom-plate slices
* Transmission gates: the sampling loop runs from the input source through the gates, the array and
* the reset switch to the vcm source. The sources and the reset switch take about 12.6 ns of the
* plan's 20 ns at ss, 1.08 V, -20 C with the array at cap wcs, so each gate gives its plate a time
* constant near 7.5 ns on the plate's whole load in the reduced extracted array (to the top plate,
* the other plates, the dummy ring and substrate) and 20 fF of wire. Resistances are at 0.55 V, where
* the gate is weakest, from a DC sweep at that corner. A single finger is stronger per um than
* narrow ones (6 um: 9.1 kohm as one finger, 12.8 kohm as two), so the small gates keep one.
*
* Reference and ground switches: the comparator's common-mode kick at each evaluation
* flows through the array into the bottom plates, and a slow bottom plate lets the top
* plate move further than ref. Each switch is sized so that its bottom plate (bit and
* wire) has a time constant near 0.1 ns at tt, well inside the 2 ns the comparator
* integrates: NMOS 0.7 kohm um, PMOS from vref 2.7 kohm um (doc/notes/comparator-kick-offset.md).
XB9 b9 vin vref tgn tgp conv convb dac9 vdda vssa sar10_msbswitch ; 3.75 pF, 2.1 kohm, 7.9 ns
XB8 b8 vin vref railb rail tgn tgp dac8 vdda vssa sar10_bpswitch wtg=24u ngtg=6 wp=16u wn=8u ; 2.61 pF, 2.8 kohm, 7.3 ns
XB7 b7 vin vref railb rail tgn tgp dac7 vdda vssa sar10_bpswitch wtg=16u ngtg=4 wp=8u wn=4u ; 1.85 pF, 4.2 kohm, 7.8 ns
XB6 b6 vin vref railb rail tgn tgp dac6 vdda vssa sar10_bpswitch wtg=12u ngtg=3 wp=4u wn=2u ; 1.31 pF, 5.6 kohm, 7.4 ns
XB5 b5 vin vref railb rail tgn tgp dac5 vdda vssa sar10_bpswitch wtg=8u ngtg=2 wp=2u wn=1u ; 0.96 pF, 8.4 kohm, 8.1 ns
XB4 b4 vin vref railb rail tgn tgp dac4 vdda vssa sar10_bpswitch wtg=6u ngtg=1 wp=1.2u wn=0.6u ; 0.55 pF, 9.1 kohm, 5.0 ns
XB3 b3 vin vref railb rail tgn tgp dac3 vdda vssa sar10_bpswitch wtg=3u ngtg=1 wp=0.6u wn=0.3u ; 0.23 pF, 26 kohm, 5.9 ns
XB2 b2 vin vref railb rail tgn tgp dac2 vdda vssa sar10_bpswitch wtg=2.4u ngtg=1 wp=0.3u wn=0.3u ; 0.17 pF, 35 kohm, 6.0 ns
XB1 b1 vin vref railb rail tgn tgp dac1 vdda vssa sar10_bpswitch wtg=1.6u ngtg=1 wp=0.3u wn=0.3u ; 0.11 pF, 62 kohm, 6.8 ns
XB0 b0 vin vref railb rail tgn tgp dac0 vdda vssa sar10_bpswitch wtg=1.6u ngtg=1 wp=0.3u wn=0.3u ; 0.09 pF, 62 kohm, 5.6 ns

* dummy unit, grounded during conversion
XBD bd vin tgn tgp conv vdda vssa sar10_dummyswitch ; 0.10 pF, 62 kohm, 6.2 ns

* trim slices
* Switch widths follow the trim weight as in the array slices above.
Xtrim6 t6 vref phase trim6 vdda vssa sar10_trimswitch wp=4u wn=2u
Xtrim5 t5 vref phase trim5 vdda vssa sar10_trimswitch wp=2u wn=1u
Xtrim4 t4 vref phase trim4 vdda vssa sar10_trimswitch wp=1.2u wn=0.6u
Xtrim3 t3 vref phase trim3 vdda vssa sar10_trimswitch wp=0.6u wn=0.3u
Xtrim2 t2 vref phase trim2 vdda vssa sar10_trimswitch
Xtrim1 t1 vref phase trim1 vdda vssa sar10_trimswitch
Xtrim0 t0 vref phase trim0 vdda vssa sar10_trimswitch

* capacitor and trim array
* Last among the devices that draw mismatch, so the benches can put the array reduced to its ports
* in its place (tools/array_reduction.py) and every transistor still draws what it draws here.
Xarray top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd t6 t5 t4 t3 t2 t1 t0 vssa sar10_caparray

* estimated wire loads, 0.2 fF/um
* The drawn array's extraction holds its own wiring up to its port edge, so only the runs from
* there to the blocks are estimated here.
* top plate, 100 um to the comparator and the reset pair
Cw_top top vssa 20f
* comparator inputs, 100 um each
Cw_ref ref vssa 20f
* bottom plates, 100 um from the array to each slice
Cw_b9 b9 vssa 20f
Cw_b8 b8 vssa 20f
Cw_b7 b7 vssa 20f
Cw_b6 b6 vssa 20f
Cw_b5 b5 vssa 20f
Cw_b4 b4 vssa 20f
Cw_b3 b3 vssa 20f
Cw_b2 b2 vssa 20f
Cw_b1 b1 vssa 20f
Cw_b0 b0 vssa 20f
Cw_bd bd vssa 20f
* trim bottom plates, 100 um each
Cw_t6 t6 vssa 20f
Cw_t5 t5 vssa 20f
Cw_t4 t4 vssa 20f
Cw_t3 t3 vssa 20f
Cw_t2 t2 vssa 20f
Cw_t1 t1 vssa 20f
Cw_t0 t0 vssa 20f
* vin, vref and the series switches' gate lines along the slices, 500 um each
Cw_vin vin vssa 100f
Cw_vref vref vssa 100f
Cw_railb railb vssa 100f
Cw_rail rail vssa 100f
* vcm to the reset pair, 200 um
Cw_vcm vcm vssa 40f
* switch timing lines, 300 um each
Cw_tgn tgn vssa 60f
Cw_tgp tgp vssa 60f
Cw_conv conv vssa 60f
Cw_convb convb vssa 60f
Cw_phase phase vssa 60f
* logic lines, 150 um each
Cw_smp smp vssa 30f
Cw_top_rst top_rst vssa 30f
Cw_cmp_clk cmp_clk vssa 30f
Cw_cmp cmp vssa 30f
Cw_dac9 dac9 vssa 30f
Cw_dac8 dac8 vssa 30f
Cw_dac7 dac7 vssa 30f
Cw_dac6 dac6 vssa 30f
Cw_dac5 dac5 vssa 30f
Cw_dac4 dac4 vssa 30f
Cw_dac3 dac3 vssa 30f
Cw_dac2 dac2 vssa 30f
Cw_dac1 dac1 vssa 30f
Cw_dac0 dac0 vssa 30f

.ends sar10_core
