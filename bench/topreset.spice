sar10 top-plate reset pair: on-resistance, droop, injection, release and power

Xdut top ref vcm vref rst vdd 0 sar10_topreset

Vdd vdd 0 {vdd}

* array stand-in
* Four cap_cmim devices (4.264 pF, the MIM part of the extracted top plate at tt) stand for the
* array, so they follow the capacitor corner as the array does. The plain 524 fF is the array's
* extracted wiring and the 20 fF top-plate wire of spice/sar10_core.spice, and the 20 fF on ref its
* wire, so the two inputs carry the loads they have in the converter (doc/notes/array-extraction.md).
* The lower node (bottom) stands for the driven bottom plates. It drops 0.467 V 5 ns after the
* second release, which takes the top plate from vcm to 0.085 V as late in a 1.0 V conversion.
XCA1 top bottom cap_cmim w=26.61u l=26.61u
XCA2 top bottom cap_cmim w=26.61u l=26.61u
XCA3 top bottom cap_cmim w=26.61u l=26.61u
XCA4 top bottom cap_cmim w=26.61u l=26.61u
Ctop_wire top 0 524f
Cref_wire ref 0 20f
Vbottom bottom 0 pwl(0 0.467 1405n 0.467 1406n 0)

* mid-scale line and reference through the bench source resistances
* vref carries its 500 um of wire along the slices, 100 fF, as in the core.
Vcm_src vcm_src 0 {vcm}
Rcm vcm_src vcm 2k
Vref_src vref_src 0 {vref}
Rref vref_src vref 100
Cref_line vref 0 100f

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
save v(vdd) v(top) v(ref) v(vcm) v(vref) v(vref_src) v(rst) vdd#branch vref_src#branch
save v(xdut.gate) v(xdut.lift) v(xdut.boot) v(xdut.well) v(xdut.keep) v(xdut.rstb) v(xdut.late)
save v(xdut.hold) v(xdut.stack) v(xdut.settle) v(xdut.mid)
tran 0.1n 2.45u

let level = v(vdd)[0]
let half = level/2
let vcm_level = v(vcm)[0]
let vref_level = v(vref_src)[0]
let across = v(top) - v(vcm)
let difference = v(top) - v(ref)

* The first reset starts from the operating point, before any release has charged the boost
* capacitor, so the gate sits below vdd there. Every figure but the stress is therefore taken in
* the second cycle.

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
meas tran release trig v(rst) val=$&half td=1300n fall=1 targ v(xdut.gate) val=$&vcm_level td=1300n fall=1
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
meas tran boot_charge integ vref_src#branch from=1200n to=2400n
let vref_power_uw = -boot_charge*vref_level/1.2u*1e6
echo "vref_power_uw = $&vref_power_uw"
meas tran idle_current avg vdd#branch from=2000n to=2390n
let idle_nw = -idle_current*level*1e9
echo "idle_nw = $&idle_nw"
* voltage across every oxide and junction of the cell over the whole run
* Each device is listed as drain, gate, source and bulk. A PMOS bulk is its n-well, so the bulk to
* vss pair is the well to substrate junction. The converter's own figure, with the array's kicks
* on vcm, comes from bench/convert.spice.
let n_top = v(top)
let n_ref = v(ref)
let n_vcm = v(vcm)
let n_vref = v(vref)
let n_rst = v(rst)
let n_vdd = v(vdd)
let n_vss = 0*v(vdd)
let n_gate = v(xdut.gate)
let n_lift = v(xdut.lift)
let n_boot = v(xdut.boot)
let n_well = v(xdut.well)
let n_keep = v(xdut.keep)
let n_rstb = v(xdut.rstb)
let n_late = v(xdut.late)
let n_hold = v(xdut.hold)
let n_stack = v(xdut.stack)
let n_settle = v(xdut.settle)
let n_mid = v(xdut.mid)
set stress_device = ( swt swr invn invp wvdd wlft dln dlp hn1 hn2 hp1 hp2 sen sep nbot pbot pcn kps kpd ptr ncas nrel )
set stress_drain = ( top ref rstb rstb well well late late hold stack hold hold settle settle boot boot lift keep lift gate gate mid )
set stress_gate = ( gate gate rst rst lift vdd rstb rstb rst late rst late late late hold hold settle rstb lift rstb vdd rstb )
set stress_source = ( vcm vcm vss vdd vdd lift vss vdd stack vss vdd vdd vss vdd vss vref vcm vdd keep lift mid vss )
set stress_bulk = ( vss vss vss vdd well well vss vdd vss vss vdd vdd vss vdd vss vdd vss vdd well well vss vss )
let reset_stress_v = 0
let k = 1
while k <= 22
  set terminal_d = n_$stress_drain[$&k]
  set terminal_g = n_$stress_gate[$&k]
  set terminal_s = n_$stress_source[$&k]
  set terminal_b = n_$stress_bulk[$&k]
  let across = vecmax(abs($terminal_g - $terminal_d))
  let across = max(across, vecmax(abs($terminal_g - $terminal_s)))
  let across = max(across, vecmax(abs($terminal_g - $terminal_b)))
  let across = max(across, vecmax(abs($terminal_d - $terminal_b)))
  let across = max(across, vecmax(abs($terminal_s - $terminal_b)))
  let across = max(across, vecmax(abs($terminal_b - n_vss)))
  if across > reset_stress_v
    let reset_stress_v = across
    set stress_worst = $stress_device[$&k]
  end
  let k = k + 1
end
echo "reset_stress_v = $&reset_stress_v"
echo "most stressed reset device: $stress_worst"

* run time for tools/cpu_table.py, elapsed seconds of this single-thread run
rusage totalcputime
.endc

.end
