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
XMSD su vdd vss vss sg13_lv_nmos w=0.5u l=120u $ always-on pull-down, 0.4 to 1.2 uA over corners and supply; at 40 um it sank 3.6 uA at ff, -40 C and 1.32 V, and the injector stayed on
XMSI vn su vdd vdd sg13_lv_pmos w=1u l=1u $ injector, off once su is near vdd

* current outputs, sunk from each consumer's diode
XMOI ibias_int vn vss vss sg13_lv_nmos w=40u l=2u ng=2 $ 10 uA for the integrator
XMOC ibias_cmd vn vss vss sg13_lv_nmos w=20u l=2u $ 5 uA for cmd_in
XMOF ifloor vn vss vss sg13_lv_nmos w=20u l=2u $ 5 uA for the PWM floor
XMOT iclamp vn vss vss sg13_lv_nmos w=20u l=2u $ 5 uA for the top clamp of vint

* reference of its own for the icomp cell, a beta multiplier on a PMOS pair near weak inversion
* Most of its resistor is rsil, whose temperature coefficient is about 3000 ppm/K above that of
* the rppd input resistor. This takes c from PTAT to the flatter shape that detector_transfer asks for.
XMCA cp cp vdd vdd sg13_lv_pmos w=270u l=4.5u ng=18 $ eighteen 15 um by 4.5 um units at 0.38 uA each, near weak inversion; the area holds the pair's offset under 0.1 mV at one sigma
XMCB cn cp cs vdd sg13_lv_pmos w=2160u l=4.5u ng=144 $ eight times XMCA; its well sits at vdd, so the drop is close to UT ln 8 with no slope factor
XRc vdd csx vss rppd w=4u l=38u b=0 $ 2.5 kohm, the rppd share of the 9.7 kohm that sets 6.9 uA at tt, 4 um wide for matching
XRs csx cs vss rsil w=1u l=1038u b=0 $ 7.2 kohm, length set in simulation for c of 12.7 mV at ss_cold, 1 um wide for matching
XMCN1 cn cn vss vss sg13_lv_nmos w=8u l=40u ng=4 $ four 2 um by 40 um units in strong inversion; long for matching, short enough for the loop to settle
XMCN2 cp cn vss vss sg13_lv_nmos w=8u l=40u ng=4 $ matched to XMCN1, returns the XMCB current to XMCA
XMCN3 iref_comp cn vss vss sg13_lv_nmos w=4u l=40u ng=2 $ two XMCN1 units, half the core current (3.4 uA at tt) for the icomp diode

* start-up of the icomp reference: injects into cn and pulls cp down until a copy of its current lifts csu
* XMCT holds csu low until the core carries about half its final current, because a release at
* the current of XMCD alone left the core to creep the rest of the way for several us at ss_hot.
XMCS csu cp vdd vdd sg13_lv_pmos w=270u l=4.5u ng=18 $ copy of XMCA, sources 6.9 uA at tt against the pull-downs
XMCD csu vdd vss vss sg13_lv_nmos w=0.5u l=120u $ always-on pull-down, 0.4 to 1.3 uA over the corners, holds csu low before the core runs
XMCT csu cn vss vss sg13_lv_nmos w=4u l=40u ng=2 $ two XMCN1 units, half the XMCS current once settled
XMCI cn csu vdd vdd sg13_lv_pmos w=0.5u l=1.3u $ injector, off once csu is near vdd; length set in simulation between a slow start at ss_cold and overshoot at tt
XMCJ vss csu cp vdd sg13_lv_pmos w=1u l=1u $ slews the 38 pF of cp while csu is low, off once csu is above cp; well at vdd, because a well at cp stopped the operating point of the closed-loop decks at ss_cold

* detector gate bias: a copy of the follower at its current density over a bleed-type resistor
XMVB vb vp vdd vdd sg13_lv_pmos w=5u l=2u $ one 2.5 uA unit
XMVF vb vb vrs vss sg13_lv_nmos w=30u l=0.5u ng=3 $ the follower's 0.083 uA/um at L 0.5 um
XRvb vrs vss vss rppd w=1u l=600u b=0 $ 157 kohm, vrep near 0.3 V at tt; length set in simulation
XRvo vb vbias vss rppd w=1u l=20u b=0 $ isolates the filter cap from the diode
XCvb vbias vss cap_cmim w=36u l=36u $ 2 pF against the tap's kickback through the gate resistors

Cwire_vbias vbias vss 20f $ wire-load estimate
Cwire_iref_comp iref_comp vss 20f $ wire-load estimate, routed to the integrator

.ends bias
