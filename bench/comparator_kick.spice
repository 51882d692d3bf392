sar10 comparator kick: top minus ref over an evaluation, every bit plate on ground, then on vref

Xcore vin vref vcm vdda vssa smp top_rst cmp_clk cmp dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim_sign trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar10_core

.include ../spice/sar10_core.spice

* supplies, reference and mid-scale line as in the converter's fixture
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vvref vref_src 0 {vref}
Rvref vref_src vref 100
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 2k

* trim code zero
Vtrim_sign trim_sign 0 0
Vtrim6 trim6 0 0
Vtrim5 trim5 0 0
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* two samples, each released 50 ns before the evaluation that is read
* A first reset charges the reset cell's boost capacitor. Sample one holds 0 V with every bit line
* low, sample two holds vref and raises every bit line at its release, so the top plate sits at ref
* when the comparator is clocked, as it does at a transition. Each read evaluation follows another
* by 100 ns, as in a conversion, because the tail node keeps the state that the last one left.
Vin vin_src 0 pwl(0 0 405n 0 405.1n {vref})
Rvin vin_src vin 500
Vsmp smp_src 0 pwl(0 0 5n 0 5.1n {vdd} 105n {vdd} 105.1n 0 205n 0 205.1n {vdd} 305n {vdd} 305.1n 0
+ 405n 0 405.1n {vdd} 505n {vdd} 505.1n 0)
Rsmp smp_src smp 2.7k
Vtop_rst top_rst_src 0 pwl(0 0 5n 0 5.1n {vdd} 105n {vdd} 105.1n 0 205n 0 205.1n {vdd} 305n {vdd}
+ 305.1n 0 405n 0 405.1n {vdd} 505n {vdd} 505.1n 0)
Rtop_rst top_rst_src top_rst 2.7k
* each read evaluation lasts 40 ns, so a slow comparator still decides inside it
Vcmp_clk cmp_clk_src 0 pwl(0 0 255n 0 255.1n {vdd} 305n {vdd} 305.1n 0 355n 0 355.1n {vdd} 395n {vdd}
+ 395.1n 0 455n 0 455.1n {vdd} 505n {vdd} 505.1n 0 555n 0 555.1n {vdd})
Rcmp_clk cmp_clk_src cmp_clk 2.7k
Vdac dac_src 0 pwl(0 0 505n 0 505.1n {vdd})
Rdac9 dac_src dac9 2.7k
Rdac8 dac_src dac8 2.7k
Rdac7 dac_src dac7 2.7k
Rdac6 dac_src dac6 2.7k
Rdac5 dac_src dac5 2.7k
Rdac4 dac_src dac4 2.7k
Rdac3 dac_src dac3 2.7k
Rdac2 dac_src dac2 2.7k
Rdac1 dac_src dac1 2.7k
Rdac0 dac_src dac0 2.7k
* cmp into the logic's input pin
Ccmp cmp 0 10f

.control
save v(xcore.top) v(xcore.ref) v(xcore.xcmp.out_a) v(xcore.xcmp.out_b) v(cmp_clk) v(vdda)
tran 10n 595n

* The differential input that the latch acts on builds up until its outputs reach about an NMOS
* threshold, a quarter of vdd, where regeneration takes over. The kick is top minus ref averaged
* from the clock edge to that point, less its value 1 ns before the edge.
let difference = v(xcore.top) - v(xcore.ref)
let common = (v(xcore.xcmp.out_a) + v(xcore.xcmp.out_b))/2
let half = v(vdda)[0]/2
let quarter = v(vdda)[0]/4

* every bit plate on ground
meas tran low_before find difference at=354n
meas tran low_start when v(cmp_clk)=half rise=1 td=350n
meas tran low_end when common=quarter rise=1 td=350n
meas tran low_average avg difference from=$&low_start to=$&low_end
let kick_low_mv = (low_average - low_before)*1e3
let window_low_ns = (low_end - low_start)*1e9

* every bit plate on vref
meas tran high_before find difference at=554n
meas tran high_start when v(cmp_clk)=half rise=1 td=550n
meas tran high_end when common=quarter rise=1 td=550n
meas tran high_average avg difference from=$&high_start to=$&high_end
let kick_high_mv = (high_average - high_before)*1e3
let window_high_ns = (high_end - high_start)*1e9

let before_low_mv = low_before*1e3
let before_high_mv = high_before*1e3
echo "before_low_mv = $&before_low_mv"
echo "before_high_mv = $&before_high_mv"
echo "window_low_ns = $&window_low_ns"
echo "window_high_ns = $&window_high_ns"
echo "kick_low_mv = $&kick_low_mv"
echo "kick_high_mv = $&kick_high_mv"
.endc

.end
