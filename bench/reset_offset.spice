sar10 systematic offset at trim zero: top minus ref after the reset pair releases on the array

* comparator and reset pair first, as in the core, so a seed draws the same reset pair
* The comparator stays in precharge and only loads its inputs as in the converter.
Xcmp ref top clk cmp vdd 0 sar10_comparator
Xreset top ref vcm vref rst vdd 0 sar10_topreset
Xarray top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd t6 t5 t4 t3 t2 t1 t0 0 sar10_caparray

Vdd vdd 0 {vdd}
Vclk clk 0 0
Ccmp_wire cmp 0 30f

* Every array plate holds a mid-scale input and every trim plate ground, as at trim zero. Each has
* a source of its own, like the array bench, so the AC readings below can drive one plate at a time.
Vb9 b9 0 dc {vref/2} ac 0
Vb8 b8 0 dc {vref/2} ac 0
Vb7 b7 0 dc {vref/2} ac 0
Vb6 b6 0 dc {vref/2} ac 0
Vb5 b5 0 dc {vref/2} ac 0
Vb4 b4 0 dc {vref/2} ac 0
Vb3 b3 0 dc {vref/2} ac 0
Vb2 b2 0 dc {vref/2} ac 0
Vb1 b1 0 dc {vref/2} ac 0
Vb0 b0 0 dc {vref/2} ac 0
Vbd bd 0 dc {vref/2} ac 0
Vt6 t6 0 dc 0 ac 0
Vt5 t5 0 dc 0 ac 0
Vt4 t4 0 dc 0 ac 0
Vt3 t3 0 dc 0 ac 0
Vt2 t2 0 dc 0 ac 0
Vt1 t1 0 dc 0 ac 0
Vt0 t0 0 dc 0 ac 0

* wire loads of spice/sar10_core.spice on these nets
Cw_top top 0 20f
Cw_ref ref 0 20f
Cw_vcm vcm 0 40f
Cw_vref vref 0 100f

* mid-scale line and reference through the bench source resistances
Vcm_src vcm_src 0 {vcm}
Rcm vcm_src vcm 2k
Vref_src vref_src 0 {vref}
Rref vref_src vref 100

* top_rst low at the operating point, so that the AC probe sees open switches, then two resets of
* 200 ns. The first release charges the boost capacitor, so the second is read. A conversion's
* 1 us between them would only add time points, since lift is precharged within a nanosecond.
Vrst rst_src 0 pulse(0 {vdd} 0 100p 100p 200n 300n)
Rrst rst_src rst 50
Crst_wire rst 0 30f

* AC probe for C(top), idle in the transient
Iprobe 0 top dc 0 ac 0

.control
save v(top) v(ref) v(vcm)
tran 5n 546n

* The first decision comes 50 ns after the release, so the offset is read 5 ns before it.
let difference = v(top) - v(ref)
meas tran before find difference at=499n
meas tran after find difference at=545n
let reset_difference_mv = before*1e3
let systematic_offset_mv = after*1e3
echo "reset_difference_mv = $&reset_difference_mv"
echo "systematic_offset_mv = $&systematic_offset_mv"

* C(top) with the switches open, every plate held
* KLU takes the AC readings in a third of the default solver's time with the same figures, while
* the transient is quicker on the default one.
option klu
* The probe gives v(top) = 1/Y(top), and a plate's 1 V gives j w C(plate)/Y(top), so their ratio
* holds C(plate) alone whatever leaks from the top plate.
alter @iprobe[acmag] = 1
ac lin 1 1e6 1e6
let top_ff = imag(1/v(top))/(2*pi*1e6)*1e15
echo "c_top_ff = $&top_ff"
let probe_real = real(v(top))
let probe_imag = imag(v(top))
set probe_real = $&probe_real
set probe_imag = $&probe_imag
alter @iprobe[acmag] = 0
destroy all

* transfer capacitance of every plate to the top plate
foreach plate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd t6 t5 t4 t3 t2 t1 t0
  alter v$plate acmag = 1
  ac lin 1 1e6 1e6
  let femtofarads = imag(v(top)/($probe_real + j($probe_imag)))/(2*pi*1e6)*1e15
  echo "array_reading $plate $&femtofarads"
  alter v$plate acmag = 0
  destroy all
end
.endc

.end
