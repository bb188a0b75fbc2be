* Compensation current

.subckt icomp iref_comp icomp vdd vss

* PMOS mirror of identical 2 um by 40 um units, long for strong inversion and matching
XMD iref_comp iref_comp vdd vdd sg13_lv_pmos w=192u l=40u ng=96 $ diode, 96 units take the 3.4 uA reference
XMO icomp iref_comp vdd vdd sg13_lv_pmos w=8u l=40u ng=4 $ four units, 0.14 uA at tt; 320 um2 of gate holds this pair's share of the spread near 0.15 %

Cwire_icomp icomp vss 10f $ wire-load estimate

.ends icomp
