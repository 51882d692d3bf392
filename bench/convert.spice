sar10 convert: DC inputs at trim code zero, with the weak-range inputs after three different codes

Xcore vin vref vcm vdda vssa smp top_rst cmp_clk cmp dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim_sign trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar10_core

.include ../spice/sar10_core.spice
.include fixture.spice
.include ctrl_xspice.spice

.param trim_code=0 trim_sign=0

* one LSB at the comparator, set from the reduced array by tools/reduction_bench.py
.param comparator_lsb=0
Vcomparator_lsb comparator_lsb 0 {comparator_lsb}

* inputs
* The first sample follows reset directly, and each step lands 2 ns after the edge that ends a
* conversion, so it falls inside the next sampling phase. The far-apart levels 0.05, 0.95, 0.30,
* 0.15 and 0.85 V set the previous codes, and the sampling gates' weak range is met by 0.45, 0.55,
* 0.62 and 0.70 V, each converted three times after different codes:
* 0.45 V after 0.95, 0.30, 0.62 V; 0.55 V after 0.05, 0.62, 0.95 V; 0.62 V after 0.15, 0.45,
* 0.85 V; 0.70 V after 0.45, 0.85, 0.05 V.
Vin vin_src 0 pwl(0 0.05 1252n 0.05 1253n 0.55 2452n 0.55 2453n 0.95 3652n 0.95 3653n 0.45 4852n
+ 0.45 4853n 0.70 6052n 0.70 6053n 0.15 7252n 0.15 7253n 0.62 8452n 0.62 8453n 0.55 9652n 0.55 9653n
+ 0.85 10852n 0.85 10853n 0.70 12052n 0.70 12053n 0.30 13252n 0.30 13253n 0.45 14452n 0.45 14453n 0.62
+ 15652n 0.62 15653n 0.95 16852n 0.95 16853n 0.55 18052n 0.55 18053n 0.05 19252n 0.05 19253n 0.70
+ 20452n 0.70 20453n 0.85 21652n 0.85 21653n 0.62 22852n 0.62 22853n 0.45)

.control
* The logic's d_cosim instance would make ngspice cut trtol from 7 to 1 for the whole circuit.
* Its outputs are analog bridges with 100 ps edges, so the analog default of 7 is kept
* (doc/notes/whole-converter-run-time.md).
set xtrtol=7
save v(vref_src) v(vdda) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
save v(vssa) v(vcm) v(vcm_src) v(top_rst) v(xcore.top) v(xcore.ref)
save v(xcore.b9) v(xcore.b8) v(xcore.b7) v(xcore.b6) v(xcore.b5) v(xcore.b4) v(xcore.b3) v(xcore.b2)
save v(xcore.b1) v(xcore.b0) v(xcore.bd) v(xcore.t6) v(xcore.t5) v(xcore.t4) v(xcore.t3) v(xcore.t2)
save v(xcore.t1) v(xcore.t0)
* the switch slices' and the sampling driver's nodes, for bench/excursions.spice
save v(vin) v(smp) v(trim_sign) v(xcore.tgn) v(xcore.tgp) v(xcore.conv) v(xcore.convb) v(xcore.phase)
save v(xcore.railb) v(xcore.rail) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
save v(xcore.xb9.pg) v(xcore.xb9.ng) v(xcore.xb9.a1) v(xcore.xb9.o1)
foreach k 9 8 7 6 5 4 3 2 1 0
  save v(dac$k)
end
foreach k 8 7 6 5 4 3 2 1 0
  save v(xcore.xb{$k}.dacb) v(xcore.xb{$k}.ng) v(xcore.xb{$k}.gm) v(xcore.xb{$k}.psw) v(xcore.xb{$k}.nsw)
end
foreach k 6 5 4 3 2 1 0
  save v(xcore.xtrim{$k}.pg) v(xcore.xtrim{$k}.g1)
end
foreach node s1 s2 s3 s4 ten ten_m conv_m convd railc raild trimconv trimconv_m signb
  save v(xcore.xdriver.{$node})
end
save v(vref) v(xcore.xreset.gate) v(xcore.xreset.lift) v(xcore.xreset.boot) v(xcore.xreset.well)
save v(xcore.xreset.keep) v(xcore.xreset.rstb) v(xcore.xreset.late) v(xcore.xreset.hold)
save v(xcore.xreset.stack) v(xcore.xreset.settle) v(xcore.xreset.mid)
tran 20n 24150n

let level = v(vdda)[0]
let half = level/2
let lsb = v(vref_src)[0]/1024
compose inputs values 0.05 0.55 0.95 0.45 0.70 0.15 0.62 0.55 0.85 0.70 0.30 0.45 0.62 0.95 0.55 0.05
+ 0.70 0.85 0.62 0.45
let count = length(inputs)
let code = (v(data9) gt half)*512 + (v(data8) gt half)*256 + (v(data7) gt half)*128
+ + (v(data6) gt half)*64 + (v(data5) gt half)*32 + (v(data4) gt half)*16
+ + (v(data3) gt half)*8 + (v(data2) gt half)*4 + (v(data1) gt half)*2 + (v(data0) gt half)

* read each result 50 ns after the edge that ends its conversion, and top minus ref 5 ns before its
* MSB decision
let error_max_lsb = 0
let difference = v(xcore.top) - v(xcore.ref)
let residues = vector(count)
let n = 0
while n < count
  let before_msb = 295e-9 + n*1200e-9
  meas tran residue_now find difference at=$&before_msb
  let residues[n] = residue_now
  let at_time = 1300e-9 + n*1200e-9
  meas tran code_now find code at=$&at_time
  * the measure interpolates between two time points; a code is a whole number
  let code_now = floor(code_now + 0.5)
  meas tran valid_now find v(valid) at=$&at_time
  if valid_now < half
    echo "valid is low where a result is due"
    let error_max_lsb = no_result_due
  end
  let ideal = floor(inputs[n]/lsb)
  let error_now = abs(code_now - ideal)
  if error_now > error_max_lsb
    let error_max_lsb = error_now
  end
  let number = n + 1
  echo "code_$&number = $&code_now"
  echo "ideal_$&number = $&ideal"
  let residue_mv = residue_now*1e3
  echo "residue_$&number = $&residue_mv"
  let n = n + 1
end
echo "error_max_lsb = $&error_max_lsb"

* memory of the sampling network
* Each weak-range input's spread of top minus ref over its three conversions, in LSB at the
* comparator. top minus ref, not top alone, so an error of the vcm line that both sample cancels.
let lsb_comparator = @vcomparator_lsb[dc]
if lsb_comparator <= 0
  echo "comparator_lsb was not set"
  let memory_failed = comparator_lsb_not_set
end
compose first values 3 1 6 4
compose second values 11 7 12 9
compose third values 19 14 18 16
let spreads = vector(4)
let k = 0
while k < 4
  let index_one = first[k]
  let index_two = second[k]
  let index_three = third[k]
  let one = residues[index_one]
  let two = residues[index_two]
  let three = residues[index_three]
  let spreads[k] = (max(max(one, two), three) - min(min(one, two), three))/lsb_comparator
  let k = k + 1
end
let memory_0p45_lsb = spreads[0]
let memory_0p55_lsb = spreads[1]
let memory_0p62_lsb = spreads[2]
let memory_0p70_lsb = spreads[3]
let memory_lsb = vecmax(spreads)
echo "memory_0p45_lsb = $&memory_0p45_lsb"
echo "memory_0p55_lsb = $&memory_0p55_lsb"
echo "memory_0p62_lsb = $&memory_0p62_lsb"
echo "memory_0p70_lsb = $&memory_0p70_lsb"
echo "memory_lsb = $&memory_lsb"

* comparator kick at the bit 0 decision
* The comparator's common-mode kick reaches the top plate through the array and its switches, and
* ref through C(ref). PMOS switches to vref are slower than NMOS ones to ground, so top minus ref
* moves further when more plates sit on vref. The move 2 ns into the last evaluation, against 1 ns
* before it, is printed for 0.05 V and 0.95 V, and its spread over the conversions in LSB
* at the comparator. The model holds no such term (doc/notes/model-real-number.md).
let kicks = vector(count)
let n = 0
while n < count
  let before_kick = 1199e-9 + n*1200e-9
  let after_kick = 1202e-9 + n*1200e-9
  meas tran difference_before find difference at=$&before_kick
  meas tran difference_after find difference at=$&after_kick
  let kicks[n] = difference_after - difference_before
  let n = n + 1
end
let kick_low_code_mv = kicks[0]*1e3
let kick_high_code_mv = kicks[2]*1e3
let comparator_kick_lsb = (vecmax(kicks) - vecmin(kicks))/lsb_comparator
echo "kick_low_code_mv = $&kick_low_code_mv"
echo "kick_high_code_mv = $&kick_high_code_mv"
echo "comparator_kick_lsb = $&comparator_kick_lsb"

* vcm pin against its source as each sampling phase ends
* Read 1 ns before top_rst crosses half supply on its way down. The edge itself moves vcm, first
* through the reset cell's gate capacitance and then by the switches' own injection, but that
* lands on top and ref alike and is counted in the topreset bench's injection figure.
let vcm_error_lsb = 0
let vcm_edge_lsb = 0
let n = 1
while n <= count
  meas tran release_edge when v(top_rst)=$&half fall=$&n
  let before_edge = release_edge - 1n
  meas tran vcm_pin find v(vcm) at=$&before_edge
  meas tran vcm_source find v(vcm_src) at=$&before_edge
  meas tran vcm_pin_edge find v(vcm) at=$&release_edge
  let error_now = abs(vcm_pin - vcm_source)/lsb
  let edge_now = abs(vcm_pin_edge - vcm_source)/lsb
  if error_now > vcm_error_lsb
    let vcm_error_lsb = error_now
  end
  if edge_now > vcm_edge_lsb
    let vcm_edge_lsb = edge_now
  end
  let n = n + 1
end
echo "vcm_edge_lsb = $&vcm_edge_lsb"
echo "vcm_error_lsb = $&vcm_error_lsb"

* voltage across every oxide and junction of the top-plate reset cell
* Each device is listed as drain, gate, source and bulk. A PMOS bulk is its n-well, so the bulk to
* vss pair is the well to substrate junction.
let n_top = v(xcore.top)
let n_ref = v(xcore.ref)
let n_vcm = v(vcm)
let n_vref = v(vref)
let n_rst = v(top_rst)
let n_vdd = v(vdda)
let n_vss = v(vssa)
let n_gate = v(xcore.xreset.gate)
let n_lift = v(xcore.xreset.lift)
let n_boot = v(xcore.xreset.boot)
let n_well = v(xcore.xreset.well)
let n_keep = v(xcore.xreset.keep)
let n_rstb = v(xcore.xreset.rstb)
let n_late = v(xcore.xreset.late)
let n_hold = v(xcore.xreset.hold)
let n_stack = v(xcore.xreset.stack)
let n_settle = v(xcore.xreset.settle)
let n_mid = v(xcore.xreset.mid)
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

.include excursions.spice
.endc

.end
