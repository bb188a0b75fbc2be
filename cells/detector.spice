* Envelope detector

.include detector_pair.spice

.subckt detector rfout vbias vbias_rep vdet vrep vdd vss

* divider with a 2 GHz blocking tank in series
XCdiv rfout mid cap_cmim w=17.5u l=17.5u $ 0.46 pF, 0.34 to 0.39 of rfout at the tap against XCshunt and the gate
Ltank mid tank_coil 15n $ parallel resonance at 1.96 GHz with XCtank, tuned low so the wcs and bcs caps detune it about equally
Rtank_coil tank_coil tap 9.42 $ coil loss, Q 10 at 1 GHz
XCtank mid tap cap_cmim w=17.1u l=17.1u $ 0.44 pF
XCshunt tap vss cap_cmim w=26.5u l=26.5u $ 1.05 pF; above the tank the tap is a plain capacitive divider with no resonance
Cwire_tap tap vss 10f $ wire-load estimate
Cwire_gate_rep gate_rep vss 10f $ wire-load estimate, as on the tap

* follower pair, drawn
Xpair tap gate_rep vbias vbias_rep vdet vrep vdd vss detector_pair

.ends detector
