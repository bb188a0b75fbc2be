* Loop integrator

* The op-amp output (vamp) and the feedback node (vint) are separate ports, so that the opamp
* testbench can break the loop between them. The top level ties them together.
.subckt integrator vdet vrep sum vamp vint run mode ibias vdd vss

* take in the detector output
XRin vdet sum vss rppd w=0.5u l=196.6u b=0 $ 100 kohm at 260 ohm/sq, length trimmed in simulation

* mirror the bias current
XMbias ibias ibias vdd vdd sg13_lv_pmos w=9u l=0.5u ng=10 $ 10 uA at gm/id 14, low vds,sat for swing; every copy uses the same 0.9 um fingers
XMtail tail ibias vdd vdd sg13_lv_pmos w=21.6u l=0.5u ng=24 $ 24 uA holds GBW above 50 MHz at 85 C
XMload vamp ibias vdd vdd sg13_lv_pmos w=54u l=0.5u ng=60 $ 60 uA sets the second pole, gm/id 14 swings to vdd - 0.15 V
XMctail ctail ibias vdd vdd sg13_lv_pmos w=0.9u l=0.5u ng=1 $ 1 uA clamp tail, one finger

* compare sum with vrep
XMinn mirror sum tail tail sg13_lv_pmos w=80u l=1u ng=16 $ 80 um2 for offset, 12 uA gives gm/id 21 (0.15 uA/um)
XMinp pdrain vrep tail tail sg13_lv_pmos w=80u l=1u ng=16 $ separate instance, same as XMinn
XRmatch pdrain stage1 vss rppd w=0.5u l=19.2u b=0 $ copy of XRcasc, gives XMinp the vds of XMinn

* load the first stage
XRcasc mirror diode vss rppd w=0.5u l=19.2u b=0 $ 10 kohm, its 0.12 V drop splits between cascode and bottom vds
XMcascd diode mirror casd vss sg13_lv_nmos w=22.4u l=1u ng=4 $ gm/id 21 (0.54 uA/um) keeps vgs low despite body effect
XMcasco stage1 mirror caso vss sg13_lv_nmos w=22.4u l=1u ng=4 $ separate instance, same as XMcascd
XMdiode casd diode vss vss sg13_lv_nmos w=11.2u l=2u ng=2 $ gm/id 14 at L 2 um (1.07 uA/um), 22 um2 for offset
XMmirror caso diode vss vss sg13_lv_nmos w=11.2u l=2u ng=2 $ separate instance, same as XMdiode

* drive vamp
XMdrive vamp stage1 vss vss sg13_lv_nmos w=30u l=0.5u ng=6 $ 60 uA at the mirror's vgs of 0.3 V, gm/id 18 (1.9 uA/um)

* compensate
XRz stage1 zero vss rppd w=1u l=30u b=0 $ 7.8 kohm puts the zero near the second pole
XCc zero vamp cap_cmim w=21u l=21u $ 0.66 pF; the drawn layout left the slow bank 59.9 degrees with 0.5 pF

* clamp vint below vrep
XMcref vss vrep ctail ctail sg13_lv_pmos w=64u l=0.5u ng=16 $ W/L 128 times XMcsense, weak inversion
XMcsense csense vint ctail ctail sg13_lv_pmos w=1u l=1u ng=1 $ moderate inversion at balance adds to the offset
XMcdiode csense csense vss vss sg13_lv_nmos w=1u l=1u ng=1 $ at most 1 uA, long for low leakage into sum
XMcout sum csense vss vss sg13_lv_nmos w=2u l=1u ng=1 $ twice XMcdiode, sinks up to 2 uA

* invert run and mode
XMrunn run_b run vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum inverter, drives static switch gates
XMrunp run_b run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS
XMmoden mode_b mode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum inverter, drives static switch gates
XMmodep mode_b mode vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS

* reset the bank while run is low
XMrstn vint run_b sum vss sg13_lv_nmos w=2u l=0.3u ng=1 $ about 1 kohm near vrep, L 0.3 um for low leakage into sum
XMrstp vint run sum vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ same size as XMrstn

* integrate onto the bank
XCfast sum vint cap_cmim w=25.8u l=25.8u $ C_fast 1 pF, bottom plate on vint; set in the closed loop (step) for a well-damped fast mode
XCslow sum bank cap_cmim w=77.4u l=25.8u $ three times the area of XCfast, change both together

* switch bank to vint in slow mode and to sum in fast mode
XMslown bank mode_b vint vss sg13_lv_nmos w=6u l=0.13u ng=2 $ wide, its on-resistance is in series with XCslow
XMslowp bank mode vint vdd sg13_lv_pmos w=12u l=0.13u ng=2 $ twice the NMOS, carries vint near vdd
XMfastn bank mode sum vss sg13_lv_nmos w=1u l=0.3u ng=1 $ carries no current, small for low leakage into sum
XMfastp bank mode_b sum vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ same size as XMfastn

.ends integrator
