* plate excursions and switch stress from the first sampling instant on, shared by convert and power
* Control lines, included after the transient in the deck's own control section, which saves
* v(top_rst), every plate and the slices' inner nodes (see convert's save lines).

let half = v(vdda)[0]/2
meas tran first_sample when v(top_rst)=$&half fall=1
let start = floor(length(time)*mean(time lt first_sample) + 0.5)
let last = length(time) - 1

* top and bottom plates
let top_plate_min_v = vecmin(v(xcore.top)[$&start,$&last])
echo "top_plate_min_v = $&top_plate_min_v"
let bottom_plate_min_v = 10
let bottom_plate_max_v = -10
foreach plate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd t6 t5 t4 t3 t2 t1 t0
  let plate_v = v(xcore.$plate)[$&start,$&last]
  let lowest = vecmin(plate_v)
  let highest = vecmax(plate_v)
  echo "{$plate}_min_v = $&lowest"
  echo "{$plate}_max_v = $&highest"
  if lowest < bottom_plate_min_v
    let bottom_plate_min_v = lowest
    set lowest_plate = $plate
  end
  if highest > bottom_plate_max_v
    let bottom_plate_max_v = highest
    set highest_plate = $plate
  end
end
echo "bottom_plate_min_v = $&bottom_plate_min_v"
echo "lowest bottom plate: $lowest_plate"
echo "bottom_plate_max_v = $&bottom_plate_max_v"
echo "highest bottom plate: $highest_plate"
let bottom_plate_headroom_v = v(vdda)[0] - bottom_plate_max_v
echo "bottom_plate_headroom_v = $&bottom_plate_headroom_v"

* voltage across every oxide and junction of the switch slices and the sampling driver
* Each device is listed as drain, gate, source and bulk, in the slice's own terminal names. A PMOS
* bulk is its n-well, so the bulk to vss pair is the well to substrate junction.
let n_vin = v(vin)[$&start,$&last]
let n_vref = v(vref)[$&start,$&last]
let n_vdd = v(vdda)[$&start,$&last]
let n_vss = v(vssa)[$&start,$&last]
let n_smp = v(smp)[$&start,$&last]
let n_sign = v(trim_sign)[$&start,$&last]
foreach line tgn tgp conv convb phase railb rail
  let n_{$line} = v(xcore.{$line})[$&start,$&last]
end
set slice_name = ( xb9 xb8 xb7 xb6 xb5 xb4 xb3 xb2 xb1 xb0 xbd xtrim6 xtrim5 xtrim4 xtrim3 xtrim2 xtrim1 xtrim0 xdriver )
set slice_kind = ( msb bit bit bit bit bit bit bit bit bit dummy trim trim trim trim trim trim trim driver )
set slice_plate = ( b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd t6 t5 t4 t3 t2 t1 t0 top )
set slice_control = ( dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vdda trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdda )
let slice_stress_v = 0
let j = 1
while j <= 19
  set slice = $slice_name[$&j]
  set kind = $slice_kind[$&j]
  let n_bot = v(xcore.$slice_plate[$&j])[$&start,$&last]
  let n_dac = v($slice_control[$&j])[$&start,$&last]
  let n_trim = n_dac

  strcmp other $kind msb
  if $other = 0
    set inner = ( pg ng a1 o1 )
    set stress_device = ( xtn xtp xdn xdp xsp xsn xa1n xa2n xa1p xa2p xo1p xo2p xo1n xo2n )
    set stress_drain = ( vin vin bot bot bot bot pg a1 pg pg o1 ng ng ng )
    set stress_gate = ( tgn tgp tgp tgn pg ng conv dac conv dac convb dac convb dac )
    set stress_source = ( bot bot bot bot vref vss a1 vss vdd vdd vdd o1 vss vss )
    set stress_bulk = ( vss vdd vss vdd vdd vss vss vss vdd vdd vdd vdd vss vss )
  end
  strcmp other $kind bit
  if $other = 0
    set inner = ( dacb ng gm psw nsw )
    set stress_device = ( xtn xtp xdn xdp xin xip xgn xgp xgl xgc xsq xsp xsr xsn )
    set stress_drain = ( vin vin bot bot dacb dacb ng gm ng vdd bot psw bot nsw )
    set stress_gate = ( tgn tgp tgp tgn dac dac dac dac vss ng railb dacb rail ng )
    set stress_source = ( bot bot bot bot vss vdd vss vdd gm vdd psw vref nsw vss )
    set stress_bulk = ( vss vdd vss vdd vss vdd vss vdd vdd vdd vdd vdd vss vss )
  end
  strcmp other $kind dummy
  if $other = 0
    set inner = ( )
    set stress_device = ( xtn xtp xdn xdp xsn )
    set stress_drain = ( vin vin bot bot bot )
    set stress_gate = ( tgn tgp tgp tgn tgp )
    set stress_source = ( bot bot bot bot vss )
    set stress_bulk = ( vss vdd vss vdd vss )
  end
  strcmp other $kind trim
  if $other = 0
    set inner = ( pg g1 )
    set stress_device = ( xg1n xg2n xg1p xg2p xsp xsn )
    set stress_drain = ( pg g1 pg pg bot bot )
    set stress_gate = ( trim phase trim phase pg pg )
    set stress_source = ( g1 vss vdd vdd vref vss )
    set stress_bulk = ( vss vss vdd vdd vdd vss )
  end
  strcmp other $kind driver
  if $other = 0
    set inner = ( s1 s2 s3 s4 ten ten_m conv_m convd railc raild trimconv trimconv_m signb )
    set stress_device = ( xc1n xc1p xc2n xc2p xc3n xc3p xc4n xc4p xe1n xe2n xe1p xe2p xbpn xbpp xbnn
+ xbnp xv1n xv2n xv1p xv2p xivn xivp xidn xidp xrbn xrbp xrd1n xrd1p xrd2n xrd2p xrin xrip xtc1n xtc2n
+ xtc1p xtc2p xsbn xsbp xpcn xpcp xpbn xpbp )
    set stress_drain = ( s1 s1 s2 s2 s3 s3 s4 s4 ten ten ten_m ten tgp tgp tgn tgn conv conv conv_m conv
+ convb convb convd convd railb railb railc railc raild raild rail rail trimconv trimconv trimconv_m
+ trimconv signb signb phase phase phase phase )
    set stress_gate = ( smp smp s1 s1 s2 s2 s3 s3 s3 convd s3 convd ten ten tgp tgp s4 tgn s4 tgn conv
+ conv convb convb conv conv railb railb railc railc raild raild convb smp smp convb sign sign signb
+ sign sign signb )
    set stress_source = ( vss vdd vss vdd vss vdd vss vdd vss vss vdd ten_m vss vdd vss vdd vss vss vdd
+ conv_m vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vss vdd trimconv_m vss vdd trimconv
+ trimconv convb convb )
    set stress_bulk = ( vss vdd vss vdd vss vdd vss vdd vss vss vdd vdd vss vdd vss vdd vss vss vdd vdd
+ vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vss vdd vdd vss vdd vss vdd vss vdd )
  end

  foreach node $inner
    let n_{$node} = v(xcore.{$slice}.{$node})[$&start,$&last]
  end
  let k = 1
  while k <= $#stress_device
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
    if across > slice_stress_v
      let slice_stress_v = across
      set stress_worst = {$slice}.$stress_device[$&k]
    end
    let k = k + 1
  end
  let j = j + 1
end
echo "slice_stress_v = $&slice_stress_v"
echo "most stressed switch device: $stress_worst"
