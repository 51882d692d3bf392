sar10 power: four conversions near mid-scale, averaged from the second

Xcore vin vref vcm vdda vssa smp top_rst cmp_clk cmp dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim_sign trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar10_core

.include ../spice/sar10_core.spice
.include fixture.spice
.include ctrl_xspice.spice

* the largest trim code with sign low, so every trim plate steps from ground to vref as sampling ends
* and back as it starts, and its slice switches in each conversion
.param trim_code=127 trim_sign=0

* input near mid-scale, so the trial sequence switches every bit
Vin vin_src 0 0.4995

.control
* The logic's d_cosim instance would make ngspice cut trtol from 7 to 1 for the whole circuit.
* Its outputs are analog bridges with 100 ps edges, so the analog default of 7 is kept
* (doc/notes/whole-converter-run-time.md).
set xtrtol=7
save v(vdda) v(vref_src) v(vcm_src) i(vdda) i(vvref) i(vvcm)
* each slice's reference and ground switches (and the series switches of bits 8 to 0): drain
* current (PSP's ids, a magnitude) and the nodes on either side, which give its direction
save @n.xcore.xb0.xsp.nsg13_lv_pmos[ids] @n.xcore.xb0.xsn.nsg13_lv_nmos[ids] @n.xcore.xb1.xsp.nsg13_lv_pmos[ids] @n.xcore.xb1.xsn.nsg13_lv_nmos[ids] @n.xcore.xb2.xsp.nsg13_lv_pmos[ids] @n.xcore.xb2.xsn.nsg13_lv_nmos[ids]
save @n.xcore.xb3.xsp.nsg13_lv_pmos[ids] @n.xcore.xb3.xsn.nsg13_lv_nmos[ids] @n.xcore.xb4.xsp.nsg13_lv_pmos[ids] @n.xcore.xb4.xsn.nsg13_lv_nmos[ids] @n.xcore.xb5.xsp.nsg13_lv_pmos[ids] @n.xcore.xb5.xsn.nsg13_lv_nmos[ids]
save @n.xcore.xb6.xsp.nsg13_lv_pmos[ids] @n.xcore.xb6.xsn.nsg13_lv_nmos[ids] @n.xcore.xb7.xsp.nsg13_lv_pmos[ids] @n.xcore.xb7.xsn.nsg13_lv_nmos[ids] @n.xcore.xb8.xsp.nsg13_lv_pmos[ids] @n.xcore.xb8.xsn.nsg13_lv_nmos[ids]
save @n.xcore.xb9.xsp.nsg13_lv_pmos[ids] @n.xcore.xb9.xsn.nsg13_lv_nmos[ids] @n.xcore.xtrim0.xsp.nsg13_lv_pmos[ids] @n.xcore.xtrim0.xsn.nsg13_lv_nmos[ids] @n.xcore.xtrim1.xsp.nsg13_lv_pmos[ids] @n.xcore.xtrim1.xsn.nsg13_lv_nmos[ids]
save @n.xcore.xtrim2.xsp.nsg13_lv_pmos[ids] @n.xcore.xtrim2.xsn.nsg13_lv_nmos[ids] @n.xcore.xtrim3.xsp.nsg13_lv_pmos[ids] @n.xcore.xtrim3.xsn.nsg13_lv_nmos[ids] @n.xcore.xtrim4.xsp.nsg13_lv_pmos[ids] @n.xcore.xtrim4.xsn.nsg13_lv_nmos[ids]
save @n.xcore.xtrim5.xsp.nsg13_lv_pmos[ids] @n.xcore.xtrim5.xsn.nsg13_lv_nmos[ids] @n.xcore.xtrim6.xsp.nsg13_lv_pmos[ids] @n.xcore.xtrim6.xsn.nsg13_lv_nmos[ids]
save @n.xcore.xb0.xsq.nsg13_lv_pmos[ids] @n.xcore.xb0.xsr.nsg13_lv_nmos[ids] @n.xcore.xb1.xsq.nsg13_lv_pmos[ids] @n.xcore.xb1.xsr.nsg13_lv_nmos[ids] @n.xcore.xb2.xsq.nsg13_lv_pmos[ids] @n.xcore.xb2.xsr.nsg13_lv_nmos[ids]
save @n.xcore.xb3.xsq.nsg13_lv_pmos[ids] @n.xcore.xb3.xsr.nsg13_lv_nmos[ids] @n.xcore.xb4.xsq.nsg13_lv_pmos[ids] @n.xcore.xb4.xsr.nsg13_lv_nmos[ids] @n.xcore.xb5.xsq.nsg13_lv_pmos[ids] @n.xcore.xb5.xsr.nsg13_lv_nmos[ids]
save @n.xcore.xb6.xsq.nsg13_lv_pmos[ids] @n.xcore.xb6.xsr.nsg13_lv_nmos[ids] @n.xcore.xb7.xsq.nsg13_lv_pmos[ids] @n.xcore.xb7.xsr.nsg13_lv_nmos[ids] @n.xcore.xb8.xsq.nsg13_lv_pmos[ids] @n.xcore.xb8.xsr.nsg13_lv_nmos[ids]
save v(xcore.b0) v(xcore.b1) v(xcore.b2) v(xcore.b3) v(xcore.b4) v(xcore.b5) v(xcore.b6) v(xcore.b7) v(xcore.b8) v(xcore.b9) v(vref)
save v(xcore.xb0.psw) v(xcore.xb0.nsw) v(xcore.xb1.psw) v(xcore.xb1.nsw) v(xcore.xb2.psw) v(xcore.xb2.nsw) v(xcore.xb3.psw) v(xcore.xb3.nsw) v(xcore.xb4.psw) v(xcore.xb4.nsw)
save v(xcore.xb5.psw) v(xcore.xb5.nsw) v(xcore.xb6.psw) v(xcore.xb6.nsw) v(xcore.xb7.psw) v(xcore.xb7.nsw) v(xcore.xb8.psw) v(xcore.xb8.nsw)
save v(xcore.t0) v(xcore.t1) v(xcore.t2) v(xcore.t3) v(xcore.t4) v(xcore.t5) v(xcore.t6)
* the rest of the slices' and the sampling driver's nodes, for bench/excursions.spice
save v(vssa) v(top_rst) v(xcore.top) v(xcore.bd) v(vin) v(smp) v(trim_sign) v(xcore.tgn) v(xcore.tgp)
save v(xcore.conv) v(xcore.convb) v(xcore.phase) v(xcore.railb) v(xcore.rail) v(trim6) v(trim5) v(trim4)
save v(trim3) v(trim2) v(trim1) v(trim0) v(xcore.xb9.pg) v(xcore.xb9.ng) v(xcore.xb9.a1) v(xcore.xb9.o1)
foreach k 9 8 7 6 5 4 3 2 1 0
  save v(dac$k)
end
foreach k 8 7 6 5 4 3 2 1 0
  save v(xcore.xb{$k}.dacb) v(xcore.xb{$k}.ng) v(xcore.xb{$k}.gm)
end
foreach k 6 5 4 3 2 1 0
  save v(xcore.xtrim{$k}.pg) v(xcore.xtrim{$k}.g1)
end
foreach node s1 s2 s3 s4 ten ten_m conv_m convd railc raild trimconv trimconv_m signb
  save v(xcore.xdriver.{$node})
end
tran 20n 4900n

* three whole conversions, 1250 ns to 4850 ns
let span = 3600e-9
meas tran charge_vdda integ i(vdda) from=1250n to=4850n
meas tran charge_vref integ i(vvref) from=1250n to=4850n
meas tran charge_vcm integ i(vvcm) from=1250n to=4850n
let vdda_uw = -charge_vdda*v(vdda)[0]/span*1e6
let vref_uw = -charge_vref*v(vref_src)[0]/span*1e6
let vcm_uw = -charge_vcm*v(vcm_src)[0]/span*1e6
* A line that takes charge back counts as zero, not as a credit.
let total_uw = 0
if vdda_uw > 0
  let total_uw = total_uw + vdda_uw
end
if vref_uw > 0
  let total_uw = total_uw + vref_uw
end
if vcm_uw > 0
  let total_uw = total_uw + vcm_uw
end
echo "vdda_uw = $&vdda_uw"
echo "vref_uw = $&vref_uw"
echo "vcm_uw = $&vcm_uw"
echo "total_uw = $&total_uw"

* charge that vref gives one conversion, and its largest current
let vref_charge_pc = -charge_vref/3*1e12
echo "vref_charge_pc = $&vref_charge_pc"
meas tran vref_low min i(vvref) from=1250n to=4850n
let vref_peak_ma = -vref_low*1e3
echo "vref_peak_ma = $&vref_peak_ma"
* Overlap of each slice's reference and ground switches: current that enters the plate from vref
* while current leaves it to ground. The smallest of the currents along the path at each instant
* (for bits 8 to 0 the series switches too, each taken only in the direction from vref to ground)
* bounds what passes from vref to ground, so its integral over the three conversions bounds the
* slice's shoot-through charge; off-state leakage counts in it too. A plate pushed below ground
* takes current from ground through its NMOS switch as well, the other way, and is not counted.
* Summed over the slices per conversion, the largest slice, and the largest current at any instant.

* the MSB and trim slices, their switches straight to vref and ground
let i_p = @n.xcore.xb9.xsp.nsg13_lv_pmos[ids]*(v(vref) gt v(xcore.b9))
let i_n = @n.xcore.xb9.xsn.nsg13_lv_nmos[ids]*(v(xcore.b9) gt 0)
let both_xb9 = (i_p lt i_n)*i_p + (i_p ge i_n)*i_n
foreach k 6 5 4 3 2 1 0
  let i_p = @n.xcore.xtrim{$k}.xsp.nsg13_lv_pmos[ids]*(v(vref) gt v(xcore.t{$k}))
  let i_n = @n.xcore.xtrim{$k}.xsn.nsg13_lv_nmos[ids]*(v(xcore.t{$k}) gt 0)
  let both_xtrim{$k} = (i_p lt i_n)*i_p + (i_p ge i_n)*i_n
end

* bits 8 to 0, each through its series switches
foreach k 8 7 6 5 4 3 2 1 0
  let i_p = @n.xcore.xb{$k}.xsp.nsg13_lv_pmos[ids]*(v(vref) gt v(xcore.xb{$k}.psw))
  let i_n = @n.xcore.xb{$k}.xsn.nsg13_lv_nmos[ids]*(v(xcore.xb{$k}.nsw) gt 0)
  let i_q = @n.xcore.xb{$k}.xsq.nsg13_lv_pmos[ids]*(v(xcore.xb{$k}.psw) gt v(xcore.b{$k}))
  let i_r = @n.xcore.xb{$k}.xsr.nsg13_lv_nmos[ids]*(v(xcore.b{$k}) gt v(xcore.xb{$k}.nsw))
  let i_p = (i_p lt i_q)*i_p + (i_p ge i_q)*i_q
  let i_n = (i_n lt i_r)*i_n + (i_n ge i_r)*i_r
  let both_xb{$k} = (i_p lt i_n)*i_p + (i_p ge i_n)*i_n
end

* Off-state leakage through a slice reaches 13 nA at ff, 85 C, evenly over the conversion. Current
* above 0.1 uA only flows while both switches of a slice conduct at an edge, so the sum above that
* threshold is the overlap proper.
let edge_threshold = 1e-7
let overlap_fc = 0
let overlap_edges_fc = 0
let overlap_slice_fc = 0
let overlap_peak = 0
set overlap_slice = none
foreach slice xb9 xb8 xb7 xb6 xb5 xb4 xb3 xb2 xb1 xb0 xtrim6 xtrim5 xtrim4 xtrim3 xtrim2 xtrim1 xtrim0
  let both = both_$slice
  meas tran slice_charge integ both from=1250n to=4850n
  let edge = both*(both gt edge_threshold)
  meas tran slice_edge_charge integ edge from=1250n to=4850n
  meas tran slice_peak max both from=1250n to=4850n
  let slice_fc = slice_charge/3*1e15
  let overlap_fc = overlap_fc + slice_fc
  let overlap_edges_fc = overlap_edges_fc + slice_edge_charge/3*1e15
  if slice_peak > overlap_peak
    let overlap_peak = slice_peak
  end
  if slice_fc > overlap_slice_fc
    let overlap_slice_fc = slice_fc
    set overlap_slice = $slice
  end
end
echo "overlap_fc = $&overlap_fc"
echo "overlap_edges_fc = $&overlap_edges_fc"
echo "overlap_slice_fc = $&overlap_slice_fc"
let overlap_peak_ua = overlap_peak*1e6
echo "overlap_peak_ua = $&overlap_peak_ua"
echo "slice with the most overlap: $overlap_slice"

.include excursions.spice
.endc

.end
