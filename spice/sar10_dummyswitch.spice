* sar10 dummy-unit switch: samples vin like a bit, grounded during conversion

.subckt sar10_dummyswitch bot vin tgn tgp conv vdd vss

* sampling transmission gate and its dummies, as in the bit 1 and 0 slices
XTN vin tgn bot vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XTP vin tgp bot vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XDN bot tgp bot vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XDP bot tgn bot vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

* ground switch
* Driven from tgp, not conv, so the plate stays on ground until its transmission gate opens. On conv
* it floated for about 1 ns as sampling started, while the trim plates fell, and went 0.3 V below ground.
XSN bot tgp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends sar10_dummyswitch
