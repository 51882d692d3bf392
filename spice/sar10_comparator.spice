* sar10 comparator: PMOS-input StrongARM latch, output buffers and NOR SR latch

.subckt sar10_comparator inp inn clk cmp vdd vss

* clock inverter
Mclk_n clk_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u  $ tail, reset and neutralising load, about 70 fF
Mclk_p clk_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u    $ turns the tail off within a few hundred ps
* clk_n runs about 10 um to the tail, the reset switches and the neutralising devices. Without its
* wire the node held only MOS charge, and two trim runs stopped on it with "timestep too small".
Cw_clk_n clk_n vss 2f

* tail, on while clk is high
* The tail sets the current instead of the pair, so the pair runs near weak inversion, where its
* noise follows the charge it integrates and not the current.
Mtail tail clk_n vdd vdd sg13_lv_pmos w=1.5u l=0.8u  $ with the integrating capacitors, 9.1 ns decision at ss_1p08V_m20C
* A trickle keeps the pair conducting through the precharge, so the tail sits about 0.15 V below its
* evaluation level instead of 0.4 V, and less of its step reaches the inputs when the tail turns on.
Mkeep tail vss vdd vdd sg13_lv_pmos w=0.3u l=8u  $ about 1 uA at tt, long so it stays small at ff

* input pair
* A PMOS pair keeps enough gate drive at ss, 1.08 V, -20 C with the inputs at 0.5 V.
* The inn side wins when inp > inn, so out_b rising means cmp = 1.
Min_a drain_a inp tail vdd sg13_lv_pmos w=24u l=0.3u ng=6  $ wide for noise, 7.2 um2 for about 1.2 mV of pair offset sigma
Min_b drain_b inn tail vdd sg13_lv_pmos w=24u l=0.3u ng=6  $ same as min_a, both inputs see the same gate load

* cascodes
* Each holds its pair drain near 0.4 V while the middle node integrates, so the pair's gate-drain
* capacitance does not pull the inputs along with the middle nodes.
Mcas_a mid_a vss drain_a vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ a third of the pair, little added noise or load
Mcas_b mid_b vss drain_b vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ same as mcas_a

* neutralising capacitors
* clk_n falls by vdd as the tail rises, and each PMOS here loses its channel, so its input gets back
* about the charge that the tail step puts on it through the pair. That charge would otherwise
* return through the 100 ohm vref source on the plates at vref and make the kick depend on the code.
* A MOS device follows the step over the corners, where a plain capacitor left 0.15 LSB at ff and
* over-cancelled at ss.
Mneut_a clk_n inp clk_n vdd sg13_lv_pmos w=3u l=0.5u  $ code-dependent kick within 0.05 LSB at all three corners
Mneut_b clk_n inn clk_n vdd sg13_lv_pmos w=3u l=0.5u  $ same as mneut_a, so the step itself is common mode

* integrating capacitors
* More charge on the middle nodes lowers the noise of a pair in weak inversion. Integration then
* lasts about 3.6 ns at ff_1p32V_85C and the decision 9.1 ns at ss_1p08V_m20C.
Mint_a vdd mid_a vdd vdd sg13_lv_pmos w=4u l=1u  $ about 55 fF, inverted over the whole swing of mid_a
Mint_b vdd mid_b vdd vdd sg13_lv_pmos w=4u l=1u  $ same as mint_a

* cross-coupled pair
Mcross_pa out_a out_b mid_a vdd sg13_lv_pmos w=2u l=0.2u         $ small gate load on the outputs, offset divided by the pair gain
Mcross_pb out_b out_a mid_b vdd sg13_lv_pmos w=2u l=0.2u         $ same as mcross_pa
Mcross_na out_a out_b vss vss sg13_lv_nmos w=2u l=0.4u ng=2      $ 0.8 um2 keeps the NMOS offset small after the pair gain
Mcross_nb out_b out_a vss vss sg13_lv_nmos w=2u l=0.4u ng=2      $ same as mcross_na

* precharge to ground while clk is low
Mreset_ma mid_a clk_n vss vss sg13_lv_nmos w=0.3u l=0.13u  $ clears 100 fF and the trickle well inside the 50 ns precharge
Mreset_mb mid_b clk_n vss vss sg13_lv_nmos w=0.3u l=0.13u  $ same as mreset_ma
Mreset_oa out_a clk_n vss vss sg13_lv_nmos w=0.3u l=0.13u  $ same as mreset_ma
Mreset_ob out_b clk_n vss vss sg13_lv_nmos w=0.3u l=0.13u  $ same as mreset_ma

* output buffers
Mbuf_an1 down_n out_a vss vss sg13_lv_nmos w=0.5u l=0.13u  $ small load on out_a
Mbuf_ap1 down_n out_a vdd vdd sg13_lv_pmos w=1u l=0.13u    $ twice the NMOS for a mid-rail threshold
Mbuf_an2 down down_n vss vss sg13_lv_nmos w=0.5u l=0.13u   $ drives one NOR input
Mbuf_ap2 down down_n vdd vdd sg13_lv_pmos w=1u l=0.13u     $ twice the NMOS for a mid-rail threshold
Mbuf_bn1 up_n out_b vss vss sg13_lv_nmos w=0.5u l=0.13u    $ mirror of the out_a buffer
Mbuf_bp1 up_n out_b vdd vdd sg13_lv_pmos w=1u l=0.13u      $ mirror of the out_a buffer
Mbuf_bn2 up up_n vss vss sg13_lv_nmos w=0.5u l=0.13u       $ mirror of the out_a buffer
Mbuf_bp2 up up_n vdd vdd sg13_lv_pmos w=1u l=0.13u         $ mirror of the out_a buffer

* NOR SR latch
* up sets cmp and down clears it. Both are low during precharge, so the latch holds the last decision.
Mnor_cp1 cmp_s down vdd vdd sg13_lv_pmos w=2u l=0.13u       $ series pair drives 40 fF of wire and pin in about 0.3 ns
Mnor_cp2 cmp cmp_n cmp_s vdd sg13_lv_pmos w=2u l=0.13u      $ same as mnor_cp1
Mnor_cn1 cmp down vss vss sg13_lv_nmos w=0.5u l=0.13u       $ one NMOS alone pulls down, so half the series PMOS
Mnor_cn2 cmp cmp_n vss vss sg13_lv_nmos w=0.5u l=0.13u      $ same as mnor_cn1
Mnor_np1 cmp_n_s up vdd vdd sg13_lv_pmos w=2u l=0.13u       $ matches the cmp side, so both edges take the same time
Mnor_np2 cmp_n cmp cmp_n_s vdd sg13_lv_pmos w=2u l=0.13u    $ same as mnor_np1
Mnor_nn1 cmp_n up vss vss sg13_lv_nmos w=0.5u l=0.13u       $ same as mnor_cn1
Mnor_nn2 cmp_n cmp vss vss sg13_lv_nmos w=0.5u l=0.13u      $ same as mnor_cn1

.ends sar10_comparator
