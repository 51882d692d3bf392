* sar10 trim switch slice, one per trim capacitor

.subckt sar10_trimswitch bot vref conv convb trim sign vdd vss
+ wp=0.3u wn=0.3u

* sign select, x = conv xor sign
* With sign low a selected capacitor steps from ground to vref as sampling
* ends, with sign high from vref to ground.
XSIN signb sign vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSIP signb sign vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM1N x signb conv vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1P x sign conv vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2N x sign convb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2P x signb convb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* high = trim and x
XH1N hb trim h1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XH2N h1 x vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XH1P hb trim vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XH2P hb x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XHIN high hb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XHIP high hb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* reference and ground switches, 32 Cu at most
* Widths come from the core, scaled with the trim weight like the array slices, so a trim
* plate is as quick as an array plate of the same weight when the comparator kicks.
XSP bot pg vref vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XSN bot ng vss vss sg13_lv_nmos w={wn} l=0.13u ng=1

* break-before-make, pg = NAND(high, not ng), ng = NOR(high, not pg)
XA1N pg high a1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XA2N a1 nb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XA1P pg high vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XA2P pg nb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XO1P o1 high vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XO2P ng pb o1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XO1N ng high vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XO2N ng pb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* feedback inverters
XFNN nb ng vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XFNP nb ng vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XFPN pb pg vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XFPP pb pg vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

.ends sar10_trimswitch
