sar10 capacitor array, capacitance from each bottom plate to the top plate

Xarray top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd t6 t5 t4 t3 t2 t1 t0 vssa sar10_caparray

* Every plate is held by a source and the series midpoints float, as during a conversion. A 1 V
* step on one plate then moves its transfer capacitance onto the held top plate, which the AC
* current through Vtop reads. The kit's 55 mohm in series with each MIM is negligible at 1 MHz.
Vtop top 0 dc 0 ac 0
Vb9 b9 0 dc 0 ac 0
Vb8 b8 0 dc 0 ac 0
Vb7 b7 0 dc 0 ac 0
Vb6 b6 0 dc 0 ac 0
Vb5 b5 0 dc 0 ac 0
Vb4 b4 0 dc 0 ac 0
Vb3 b3 0 dc 0 ac 0
Vb2 b2 0 dc 0 ac 0
Vb1 b1 0 dc 0 ac 0
Vb0 b0 0 dc 0 ac 0
Vbd bd 0 dc 0 ac 0
Vt6 t6 0 dc 0 ac 0
Vt5 t5 0 dc 0 ac 0
Vt4 t4 0 dc 0 ac 0
Vt3 t3 0 dc 0 ac 0
Vt2 t2 0 dc 0 ac 0
Vt1 t1 0 dc 0 ac 0
Vt0 t0 0 dc 0 ac 0
Vvssa vssa 0 0

.control
foreach plate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd t6 t5 t4 t3 t2 t1 t0
  alter v$plate acmag = 1
  ac lin 1 1e6 1e6
  let femtofarads = imag(vtop#branch)/(2*pi*1e6)*1e15
  echo "array_reading $plate $&femtofarads"
  alter v$plate acmag = 0
  destroy all
end

* the whole of C(top): the top plate driven, every other terminal held
alter @vtop[acmag] = 1
ac lin 1 1e6 1e6
let femtofarads = -imag(vtop#branch)/(2*pi*1e6)*1e15
echo "array_reading top $&femtofarads"

* run time for tools/cpu_table.py, elapsed seconds of this single-thread run
rusage totalcputime
.endc

.end
