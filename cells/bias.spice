* Bias reference

.subckt bias ibias_int ibias_cmd ifloor iref_comp vbias iclamp vdd vss

* beta multiplier, K = 8 in moderate inversion
XMP1 vn vp vdd vdd sg13_lv_pmos w=10u l=2u ng=2 $ two 5 um units at 2.5 uA each, the unit of every PMOS copy here
XMP2 vp vp vdd vdd sg13_lv_pmos w=10u l=2u ng=2 $ matched to XMP1
XM1 vn vn vss vss sg13_lv_nmos w=20u l=2u $ one 20 um unit at 0.25 uA/um, the unit of every NMOS copy here
XM2 vp vn src vss sg13_lv_nmos w=160u l=2u ng=8 $ eight units
XRb src vss vss rppd w=1u l=84u b=0 $ 22 kohm, length set in simulation for 5 uA
XCn vn vss cap_cmim w=10u l=10u $ holds vn against the mirrors' kickback

* start-up: injects into vn until a copy of the core current lifts su
XMSC su vp vdd vdd sg13_lv_pmos w=10u l=2u ng=2 $ copy of the 5 uA core current
XMSD su vdd vss vss sg13_lv_nmos w=0.5u l=40u $ always-on pull-down, well under 5 uA
XMSI vn su vdd vdd sg13_lv_pmos w=1u l=1u $ injector, off once su is near vdd

* current outputs, sunk from each consumer's diode
XMOI ibias_int vn vss vss sg13_lv_nmos w=40u l=2u ng=2 $ 10 uA for the integrator
XMOC ibias_cmd vn vss vss sg13_lv_nmos w=20u l=2u $ 5 uA for cmd_in
XMOF ifloor vn vss vss sg13_lv_nmos w=20u l=2u $ 5 uA for the PWM floor
XMOT iclamp vn vss vss sg13_lv_nmos w=20u l=2u $ 5 uA for the top clamp of vint

* reference for the icomp cell, which is placed with the integrator
XMOR iref_comp vn vss vss sg13_lv_nmos w=20u l=2u $ 5 uA; its drop over XRb follows the moderate-inversion core, PTAT plus a constant part

* detector gate bias: a copy of the follower at its current density over a bleed-type resistor
XMVB vb vp vdd vdd sg13_lv_pmos w=5u l=2u $ one 2.5 uA unit
XMVF vb vb vrs vss sg13_lv_nmos w=30u l=0.5u ng=3 $ the follower's 0.083 uA/um at L 0.5 um
XRvb vrs vss vss rppd w=1u l=600u b=0 $ 157 kohm, vrep near 0.3 V at tt; length set in simulation
XRvo vb vbias vss rppd w=1u l=20u b=0 $ isolates the filter cap from the diode
XCvb vbias vss cap_cmim w=36u l=36u $ 2 pF against the tap's kickback through the gate resistors

Cwire_vbias vbias vss 20f $ wire-load estimate
Cwire_iref_comp iref_comp vss 20f $ wire-load estimate, routed to the integrator

.ends bias
