* Detector follower pair

.subckt detector_pair tap gate_rep vbias vbias_rep vdet vrep vdd vss

* gate bias, each resistor two matched segments
XRgate_a tap gate_mid vss rppd w=0.5u l=25u b=0 $ 26 kohm with XRgate_b, about 40 ns with the tap capacitance
XRgate_b gate_mid vbias vss rppd w=0.5u l=25u b=0
XRgate_rep_a gate_rep gate_rep_mid vss rppd w=0.5u l=25u b=0 $ matched to XRgate_a
XRgate_rep_b gate_rep_mid vbias_rep vss rppd w=0.5u l=25u b=0

* replica gate load, copies of the tap network's capacitors to ground
XCrep_div gate_rep vss cap_cmim w=17.5u l=17.5u $ copies XCdiv
XCrep_shunt gate_rep vss cap_cmim w=26.5u l=26.5u $ copies XCshunt

* followers
XMmain vdd tap hold vss sg13_lv_nmos w=160u l=0.5u ng=16 $ 80 um2 for matching; 13 uA average, wider fingers gave less range
XMrep vdd gate_rep hold_rep vss sg13_lv_nmos w=160u l=0.5u ng=16 $ separate instance matched to XMmain

* hold capacitors, two units a side
XChold_a hold vss cap_cmim w=12.87u l=12.87u $ 0.25 pF; with XChold_b the envelope pole near 1.4 ns, six times faster than the low-pass
XChold_b hold vss cap_cmim w=12.87u l=12.87u
XChold_rep_a hold_rep vss cap_cmim w=12.87u l=12.87u $ matched to XChold_a
XChold_rep_b hold_rep vss cap_cmim w=12.87u l=12.87u

* bleed resistors, two segments a side
XRbleed_a hold bleed_mid vss rppd w=1u l=43.5u b=0 $ 22.5 kohm with XRbleed_b, 13 uA at 0.3 V
XRbleed_b bleed_mid vss vss rppd w=1u l=43.5u b=0
XRbleed_rep_a hold_rep bleed_rep_mid vss rppd w=1u l=43.5u b=0 $ matched to XRbleed_a
XRbleed_rep_b bleed_rep_mid vss vss rppd w=1u l=43.5u b=0

* output low-pass
XRlp_a hold lp_mid vss rppd w=1u l=15u b=0 $ 7.8 kohm with XRlp_b, 8 % of the 100 kohm integrator input
XRlp_b lp_mid vdet vss rppd w=1u l=15u b=0
XRlp_rep_a hold_rep lp_rep_mid vss rppd w=1u l=15u b=0 $ matched to XRlp_a
XRlp_rep_b lp_rep_mid vrep vss rppd w=1u l=15u b=0
XClp_a vdet vss cap_cmim w=18.81u l=18.81u $ 0.53 pF; with XClp_b the pole near 9 ns at tt with XRlp and the follower output resistance
XClp_b vdet vss cap_cmim w=18.81u l=18.81u
XClp_rep_a vrep vss cap_cmim w=18.81u l=18.81u $ matched to XClp_a
XClp_rep_b vrep vss cap_cmim w=18.81u l=18.81u

.ends detector_pair
