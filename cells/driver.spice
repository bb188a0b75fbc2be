* Class E switch gate driver

.subckt driver pwm gate vdd_drv vss

* Eight stages with a taper growing from 1.7 to 3, each skewed toward the edge that starts a
* gate pulse (odd stages fall, even stages rise). The drop edge is then about 110 ps of pwm at
* the slow corners and 50 ps at ff_cold, and a pulse that gets past it reaches the gate 60 to
* 135 ps wider.
XN1 n1 pwm vss vss sg13_lv_nmos w=2.3u l=0.13u ng=1 $ input 7.5 um, about 19 fF on pwm
XP1 n1 pwm vdd_drv vdd_drv sg13_lv_pmos w=5.2u l=0.13u ng=1 $ trailing edge
XN2 n2 n1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 $ trailing edge
XP2 n2 n1 vdd_drv vdd_drv sg13_lv_pmos w=10.2u l=0.13u ng=2 $ leading edge, skew 4.2
XN3 n3 n2 vss vss sg13_lv_nmos w=8.2u l=0.13u ng=2 $ leading edge
XP3 n3 n2 vdd_drv vdd_drv sg13_lv_pmos w=18.1u l=0.13u ng=4 $ trailing edge, skew 2.2
XN4 n4 n3 vss vss sg13_lv_nmos w=11.7u l=0.13u ng=2 $ trailing edge
XP4 n4 n3 vdd_drv vdd_drv sg13_lv_pmos w=49.4u l=0.13u ng=10 $ leading edge, skew 4.2
XN5 n5 n4 vss vss sg13_lv_nmos w=53.6u l=0.13u ng=11 $ leading edge
XP5 n5 n4 vdd_drv vdd_drv sg13_lv_pmos w=99.5u l=0.13u ng=20 $ trailing edge, skew 1.9
XN6 n6 n5 vss vss sg13_lv_nmos w=109.2u l=0.13u ng=22 $ trailing edge
XP6 n6 n5 vdd_drv vdd_drv sg13_lv_pmos w=299.7u l=0.13u ng=60 $ leading edge, skew 2.7
XN7 n7 n6 vss vss sg13_lv_nmos w=403.3u l=0.13u ng=81 $ leading edge into 3.4 pF
XP7 n7 n6 vdd_drv vdd_drv sg13_lv_pmos w=748.6u l=0.13u ng=150 $ trailing edge, skew 1.9

* output stage into 12.9 pF of switch gate plus its Miller charge
XN8 gate n7 vss vss sg13_lv_nmos w=1000u l=0.13u ng=200 $ turn-off
XP8 gate n7 vdd_drv vdd_drv sg13_lv_pmos w=2400u l=0.13u ng=480 $ turn-on, whole 72 ps gate pulses at ss_cold from an ideal input

* wire-load estimates
Cwire_pwm pwm vss 3f
Cwire_n6 n6 vss 40f
Cwire_n7 n7 vss 150f
Cwire_gate gate vss 300f

.ends driver
