* Drain supply sense

.subckt drain_sense vdrain run_in run vdd vss

* drain supply against the NMOS threshold
XMSN sense vdrain vss vss sg13_lv_nmos w=1u l=4u $ long and narrow, so that the pull-up takes it near its threshold: trips at 0.38 to 0.44 V over the four corners, 0.32 to 0.49 V at the crossings, under the 0.75 V drain supply
XMSP sense vss vdd vdd sg13_lv_pmos w=0.5u l=10u $ always on, 1 to 2 uA, long so that it stays weak at 1.32 V

* square the sense node
XMIN present sense vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XMIP present sense vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the NMOS

* hold the integrator in reset while the drain supply is absent
XMNA run_b run_in gated vss sg13_lv_nmos w=1u l=0.13u $ stacked pair twice the inverter's NMOS
XMNB gated present vss vss sg13_lv_nmos w=1u l=0.13u $ same as XMNA
XMPA run_b run_in vdd vdd sg13_lv_pmos w=1u l=0.13u $ same as the inverter's PMOS
XMPB run_b present vdd vdd sg13_lv_pmos w=1u l=0.13u $ same as XMPA
XMON run run_b vss vss sg13_lv_nmos w=1u l=0.13u $ drives the integrator's switch inverter and 20 fF of wire
XMOP run run_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the NMOS

.ends drain_sense
