# Transient solver: KLU in place of Sparse

The CI run of commit b6db499 (`bash .ci/run` on a clean clone) lost two trim seeds to ngspice
stopping with "Timestep too small": tt_1p20V_25C seed 4 at 3.603 us, 2.6 ns after the comparator
clock edge of bit 2 in the third conversion, and ss_1p08V_m20C seed 13 at 8.404 us, with "trouble
with node xcore.xcmp.clk_n". The trim bench now makes 7 conversions a seed at inputs a quarter LSB
off a code transition, and no earlier CI run had stopped this way with the same circuits.

Both decks ran again from their run folders as batch decks, to 3.8 us and 8.51 us. Under Sparse the
tt seed stopped at the same time point, and again with itl4 = 50. With KLU both ran through, as they
did with gmin at 1e-13. KLU was also the faster (77 s against 91 s to the failure point at tt, and
179 s against 223 s for the gmin run at ss), so every simulation now takes KLU from [spice] in
signoff/sar10.toml. KLU gives no .noise result, so bench/comparator_noise.spice switches back to
Sparse before its noise analysis (202.6 uV rms at tt, against 203.6 uV from the same deck under
Sparse with its transient).

The failures are a property of the solver's path, not of the circuit, and a different pivot order
only moves where such a point can fall. The CI run after the change is what shows whether another
seed stops.
