sar10 comparator decision time at half-LSB overdrive

Xdut inp inn clk cmp vdd 0 sar10_comparator

Vdd vdd 0 {vdd}

* inputs
* Each input sees 2 kohm and 3.9 pF, standing for the array on inp and C(ref) on inn. The top plate
* steps by 0.84 mV in each precharge and settles for 50 ns, 6.4 time constants.
.param overdrive=0.42m
Vtop_in top_src 0 pwl(0 {vcm-overdrive} 100n {vcm-overdrive} 101n {vcm+overdrive} 200n {vcm+overdrive} 201n {vcm-overdrive})
Rtop top_src inp 2k
Ctop inp 0 3.9p
Vref_in ref_src 0 {vcm}
Rref ref_src inn 2k
Cref inn 0 3.9p

* clock from the logic bridge, evaluating at 50, 150 and 250 ns
Vclk clk_src 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
Rclk clk_src clk 50
* clk and cmp each run about 150 um between the comparator and the logic, 30 fF at 0.2 fF/um
Cclk_wire clk 0 30f
Ccmp_wire cmp 0 30f
* logic input pin
Ccmp_pin cmp 0 10f

.control
save v(vdd) v(clk) v(cmp) vdd#branch
tran 1n 300n

let level = v(vdd)[0]
let half = level/2

* decision states: 0, then 1, then 0
meas tran cmp_first find v(cmp) at=99n
meas tran cmp_second find v(cmp) at=199n
meas tran cmp_third find v(cmp) at=299n
if cmp_first > 0.1*level or cmp_second < 0.9*level or cmp_third > 0.1*level
  echo "comparator gave the wrong decision sequence"
  let wrong_decision = wrong_decision_sequence
end

* both signs, each a real change of cmp
meas tran t_rise trig v(clk) val=$&half td=140n rise=1 targ v(cmp) val=$&half td=140n rise=1
meas tran t_fall trig v(clk) val=$&half td=240n rise=1 targ v(cmp) val=$&half td=240n fall=1
let rise_ns = t_rise*1e9
let fall_ns = t_fall*1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
let decision_ns = max(rise_ns, fall_ns)
echo "decision_ns = $&decision_ns"

* supply energy over the two measured cycles
meas tran charge integ vdd#branch from=100n to=300n
let energy_fj = -charge*level/2*1e15
echo "energy_fj = $&energy_fj"

* supply charge of a conversion
* Ten of the cycles above, plus the 200 ns of sampling, during which the comparator stays in
* precharge and draws only its idle current, taken at the end of a precharge.
meas tran idle_current avg vdd#branch from=140n to=149n
let supply_charge_pc = -(charge/2*10 + idle_current*200n)*1e12
echo "supply_charge_pc = $&supply_charge_pc"

* run time for tools/cpu_table.py, elapsed seconds of this single-thread run
rusage totalcputime
.endc

.end
