sar10 comparator input offset by bisection

Xdut inp inn clk cmp vdd 0 sar10_comparator

Vdd vdd 0 {vdd}

* inputs from the array and C(ref) impedances
* tools/comparator_offset.py sets c_top to the extracted array's C(top) at the corner; C(ref) is
* matched to it. The 20 fF are the core's top-plate and ref wires.
.param c_top=4.77p
Vcm cm 0 {vcm}
Vdiff top_src cm dc 0
Rtop top_src inp 2k
Ctop inp 0 {c_top}
Cw_top inp 0 20f
Rref cm inn 2k
Cref inn 0 {c_top}
Cw_ref inn 0 20f

* one precharge and one evaluation per run
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 39.9n 100n)
Rclk clk_src clk 50
Cclk_wire clk 0 30f
Ccmp_wire cmp 0 30f
Ccmp_pin cmp 0 10f

.control
* Bounds live in shell variables, because each tran opens a new plot and hides the vectors of the last.
save v(vdd) v(cmp)
set low = -40e-3
set high = 40e-3

* both ends of the range must give opposite decisions
alter vdiff dc = $low
tran 0.5n 50n
let decision = v(cmp)[length(v(cmp))-1] gt v(vdd)[0]/2
set decision_low = $&decision
alter vdiff dc = $high
tran 0.5n 50n
let decision = v(cmp)[length(v(cmp))-1] gt v(vdd)[0]/2
set decision_high = $&decision
if $decision_low or not $decision_high
  echo "offset lies outside the search range"
  let offset_mv = offset_outside_range
end

* bisection down to 0.05 mV
let width = $high - $low
while width > 0.05e-3
  let middle = ($low + $high)/2
  set middle = $&middle
  alter vdiff dc = $middle
  tran 0.5n 50n
  if v(cmp)[length(v(cmp))-1] > v(vdd)[0]/2
    set high = $middle
  else
    set low = $middle
  end
  let width = $high - $low
end

let offset_mv = ($low + $high)/2*1e3
echo "offset_mv = $&offset_mv"
.endc

.end
