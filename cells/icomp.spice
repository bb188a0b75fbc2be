* Compensation current

.subckt icomp iref_comp icomp vdd vss

* PMOS mirror of identical 2 um by 10 um units, long for matching
XMD iref_comp iref_comp vdd vdd sg13_lv_pmos w=120u l=10u ng=60 $ diode, 60 units take the 5 uA reference
XMO icomp iref_comp vdd vdd sg13_lv_pmos w=4u l=10u ng=2 $ two units, 0.17 uA at tt into the summing node; with the diode's 60 units this puts c at 0.94 of the best value at tt and 0.90 at ss_hot (detector_transfer), but only 11.4 mV at ss_cold

Cwire_icomp icomp vss 10f $ wire-load estimate

.ends icomp
