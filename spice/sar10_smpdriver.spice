* sar10 sampling-switch timing driver, shared by every bottom-plate and trim slice

.subckt sar10_smpdriver smp sign tgn tgp conv convb phase railb rail vdd vss

* delay chain, long channels
* Four L=1u stages hold the transmission gates on for about 2 ns past the
* top-plate release at ff, so their injection lands on driven nodes.
XC1N s1 smp vss vss sg13_lv_nmos w=0.3u l=1u ng=1
XC1P s1 smp vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
XC2N s2 s1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1
XC2P s2 s1 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
XC3N s3 s2 vss vss sg13_lv_nmos w=0.3u l=1u ng=1
XC3P s3 s2 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
XC4N s4 s3 vss vss sg13_lv_nmos w=0.3u l=1u ng=1
XC4P s4 s3 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1

* transmission-gate enable, NOR(s3, convd)
* It waits for convd, two stages after conv, so the slices have dropped
* their vref and ground switches before the gates reopen.
XE1N ten s3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XE2N ten convd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XE1P ten_m s3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XE2P ten convd ten_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* gate buffers, about 160 fF of gates and 60 fF of wire on each line
XBPN tgp ten vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XBPP tgp ten vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XBNN tgn tgp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XBNP tgn tgp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* conversion enable, NOR(s4, tgn)
* Taken from the buffered gate line, so the slices switch only once the
* NMOS of every transmission gate is off.
XV1N conv s4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XV2N conv tgn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XV1P conv_m s4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XV2P conv tgn conv_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* conv buffers, eleven slices and the trim phase
XIVN convb conv vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XIVP convb conv vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XIDN convd convb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIDP convd convb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* gate lines of the bit 8 to 0 slices' series switches
* railb closes the reference paths and rail the ground paths, both after conv, so only once every
* transmission gate is open. rail comes three stages after railb, so the MSB plate reaches vref
* before bits 8 to 0 leave vin. The other order takes the floating top plate, and the MSB plate
* with it, 0.25 V below ground at ss (doc/notes/top-plate-dip-at-sampling.md).
XRBN railb conv vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 66 um of series PMOS gate, 0.4 ns after conv at ff, 0.9 ns at ss
XRBP railb conv vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XRD1N railc railb vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ; with XRD2 about 1.7 ns at ss
XRD1P railc railb vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
XRD2N raild railc vss vss sg13_lv_nmos w=0.3u l=1u ng=1
XRD2P raild railc vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
XRIN rail raild vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 34 um of series NMOS gate
XRIP rail raild vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* conv for the trim plates, NOR(convb, smp)
* It rises with conv but falls with smp, four stages before conv, so the trim plates that drop from
* vref as sampling starts do it while every other plate is still held by its switches. On conv they
* fell while the plates were passing from their switches to their transmission gates, and took the
* dummy plate 0.3 V below ground (doc/notes/bottom-plate-excursions.md).
XTC1N trimconv convb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XTC2N trimconv smp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as in conv's NOR, so the trim slices see the edge they were sized for
XTC1P trimconv_m smp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; series pair as in conv's NOR
XTC2P trimconv convb trimconv_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* trim phase, trimconv with sign low and convb with sign high
* The sign is static, so the trim slices need only a NAND of their bit and this line.
XSBN signb sign vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSBP signb sign vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XPCN phase signb trimconv vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; seven NAND inputs and 60 um of wire
XPCP phase sign trimconv vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XPBN phase sign convb vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XPBP phase signb convb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

.ends sar10_smpdriver
