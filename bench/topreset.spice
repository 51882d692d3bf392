sar10 top-plate reset pair: on-resistance, droop, injection, release and power

Xdut top ref vcm rst vdd 0 sar10_topreset

Vdd vdd 0 {vdd}

* array stand-in
* Four cap_cmim devices (3.437 pF, the core's 1087.5 Cu of array and trim capacitors) stand for
* the array, so they follow the capacitor corner as the array does. The plain 240 fF is the
* top-plate wire and the 20 fF on ref its wire, as in spice/sar10_core.spice, so the two inputs
* carry the loads they have in the converter.
* The lower node (bottom) stands for the driven bottom plates. It drops 0.444 V 5 ns after the
* second release, which takes the top plate from vcm to 0.085 V as late in a 1.0 V conversion.
XCA1 top bottom cap_cmim w=23.88u l=23.88u
XCA2 top bottom cap_cmim w=23.88u l=23.88u
XCA3 top bottom cap_cmim w=23.88u l=23.88u
XCA4 top bottom cap_cmim w=23.88u l=23.88u
Ctop_wire top 0 240f
Cref_wire ref 0 20f
Vbottom bottom 0 pwl(0 0.444 1405n 0.444 1406n 0)

* mid-scale line through the bench source resistance
Vcm_src vcm_src 0 {vcm}
Rcm vcm_src vcm 2k

* reset from the logic, high for 200 ns from time 0, then a 1 us conversion
Vrst rst_src 0 pulse({vdd} 0 200n 100p 100p 1u 1.2u)
Rrst rst_src rst 50
* top_rst runs about 100 um from the logic, 20 fF at 0.2 fF/um
Crst_wire rst 0 20f

* on-resistance probe
* A 10 uA step into the top plate 50 ns into the second reset phase. After 80 ns the vcm line has
* settled, so the change of the top-to-vcm difference gives the switch resistance alone. The step
* ends 70 ns before the release, which leaves the vcm line 0.2 mV off and top and ref equal.
Iprobe 0 top pwl(0 0 1250n 0 1250.1n 10u 1330n 10u 1330.1n 0)

.control
save v(vdd) v(top) v(ref) v(vcm) v(rst) v(xdut.gate) vdd#branch
tran 0.1n 2.45u

let level = v(vdd)[0]
let half = level/2
let vcm_level = v(vcm)[0]
let across = v(top) - v(vcm)
let difference = v(top) - v(ref)

* The first reset starts from the operating point, before any release has charged the boost
* capacitor, so the gate sits near vdd there. Every figure is therefore taken in the second cycle.

* boost level in the second reset phase
meas tran gate_on find v(xdut.gate) at=1249n
echo "gate_on_v = $&gate_on"
meas tran gate_first find v(xdut.gate) at=199n
echo "gate_first_v = $&gate_first"
if gate_on < level
  echo "the boost did not lift the switch gate above vdd"
  let boost_failed = no_boost_in_second_reset
end

* on-resistance at the end of the second reset phase
meas tran across_idle find across at=1249n
meas tran across_probe find across at=1329n
let ron_kohm = (across_probe - across_idle)/10u/1e3
if ron_kohm <= 0
  echo "the probe current did not reach the top plate"
  let probe_failed = probe_step_not_seen
end
echo "ron_kohm = $&ron_kohm"

* release timing, rst at half swing to the gate at vcm
meas tran release trig v(rst) val=$&half fall=2 targ v(xdut.gate) val=$&vcm_level fall=2
let release_ns = release*1e9
echo "release_ns = $&release_ns"

* injection, top minus ref across the second release
meas tran diff_before find difference at=1399n
meas tran diff_after find difference at=1404n
let injection_mv = (diff_after - diff_before)*1e3
echo "injection_mv = $&injection_mv"
meas tran top_step find v(top) at=1404n
let top_step_mv = (top_step - vcm_level)*1e3
echo "top_step_mv = $&top_step_mv"

* droop over the second conversion, scaled to 1 us
meas tran top_early find v(top) at=1410n
meas tran top_late find v(top) at=2395n
let droop_mv = abs(top_late - top_early)*1e3/0.985
echo "droop_mv = $&droop_mv"
echo "top_held_v = $&top_early"
if top_early < 0.05 or top_early > 0.12
  echo "the top plate is not near 0.085 V during the droop window"
  let droop_setup_failed = top_plate_not_held_low
end

* supply power over one whole period after start-up
meas tran supply_charge integ vdd#branch from=1200n to=2400n
let power_uw = -supply_charge*level/1.2u*1e6
echo "power_uw = $&power_uw"
meas tran idle_current avg vdd#branch from=2000n to=2390n
let idle_nw = -idle_current*level*1e9
echo "idle_nw = $&idle_nw"
.endc

.end
