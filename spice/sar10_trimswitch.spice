* sar10 trim switch slice, one per trim capacitor

.subckt sar10_trimswitch bot vref phase trim vdd vss
+ wp=0.3u wn=0.3u

* plate level, high = trim and phase
* phase is conv or convb as trim_sign selects, made once in sar10_smpdriver, so a selected
* plate steps from ground to vref as sampling ends (sign low) or from vref to ground (sign high).
XG1N pg trim g1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XG2N g1 phase vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XG1P pg trim vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XG2P pg phase vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* reference and ground switches, 32 Cu at most
* One gate drives both, so they overlap for a few tens of picoseconds. A plate moves at most
* twice a conversion, and the charge lost through the overlap is far below what the plate takes.
* Widths come from the core, scaled with the trim weight like the array slices, so a trim
* plate is as quick as an array plate of the same weight when the comparator kicks.
XSP bot pg vref vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XSN bot pg vss vss sg13_lv_nmos w={wn} l=0.13u ng=1

.ends sar10_trimswitch
