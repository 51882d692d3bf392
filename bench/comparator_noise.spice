sar10 comparator input noise estimate

Xdut inp inn clk_hold cmp vdd 0 sar10_comparator
Xtiming inp inn clk cmp_timing vdd 0 sar10_comparator

Vdd vdd 0 {vdd}

* inputs held at vcm, the signal enters on inp
Vinp inp 0 dc {vcm} ac 1
Vinn inn 0 dc {vcm}

* ngspice has no periodic noise, so this is an estimate from .noise. The input pair of xdut is frozen
* in evaluation with both middle nodes held halfway through their integration swing, and the
* difference of the two holding currents is the noise output. xtiming runs a real evaluation to find
* how long the pair integrates and how far the middle nodes move.
Vclk_hold clk_hold 0 {vdd}
Vlevel level 0 0
Vhold_a xdut.mid_a level 0
Vhold_b xdut.mid_b level 0
Hhold_a sense difference Vhold_a 1k
Hhold_b difference 0 Vhold_b -1k

* clock for the timing copy
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 40n 100n)
Rclk clk_src clk 50
Ccmp_timing cmp_timing 0 40f

.control
tran 0.01n 40n

* integration ends when the latch output common mode reaches about one threshold
let half = v(vdd)[0]/2
let quarter = v(vdd)[0]/4
meas tran integration_time trig v(clk) val=$&half rise=1 targ v(xtiming.out_a) val=$&quarter rise=1
meas tran mid_end find v(xtiming.mid_a) when v(xtiming.out_a)=$&quarter rise=1
let integration_ns = integration_time*1e9
echo "integration_ns = $&integration_ns"
* an integrator of length T has a noise bandwidth of 1/(2T)
let bandwidth = 1/(2*integration_time)
set bandwidth = $&bandwidth
let middle_level = mid_end/2
set middle_level = $&middle_level
alter vlevel dc = $middle_level

* Start at 1 kHz, about one bin of a 1024-point record, because slower drift acts as offset.
op
noise v(sense) vinp dec 20 1k $bandwidth
setplot noise2
let noise_uv_rms = inoise_total*1e6
echo "noise_uv_rms = $&noise_uv_rms"

* run time for tools/cpu_table.py, elapsed seconds of this single-thread run
rusage totalcputime
.endc

.end
