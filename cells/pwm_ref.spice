* PWM line reference

.subckt pwm_ref carrier ifloor unit ready vdd vss

* break-before-make phases from the carrier; charge_b is low while the carrier is high and
* the delayed copy has followed it, empty_b is low while both are low
Xd1 carrier d1 vdd vss pwm_gen_inv
Xd2 d1 d2 vdd vss pwm_gen_inv
Xcharge carrier d2 charge_b vdd vss pwm_gen_nand2
Xempty carrier d2 empty vdd vss pwm_gen_nor2
Xempty2 empty empty_b vdd vss pwm_gen_inv

* switched capacitor against vdd, one charge packet C V per carrier period
XMSE cs empty_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ minimum length, empties XCS within the carrier's low phase
XMSC cs charge_b x vdd sg13_lv_pmos w=4u l=0.13u $ x sits at 2/3 vdd, so the switch keeps a third of vdd of drive
XCS vdd cs cap_cmim w=5.7u l=5.7u $ 50 fF with the switch drains, 20 uA at 0.4 V and 1 GHz
XCF vdd x cap_cmim w=8u l=8u $ 100 fF, the sampled node's pole near f/3

* target, a third of vdd below vdd, so that the charge packet tracks a stage's swing
XRT1 vdd target vss rppd w=1u l=192u b=0 $ three equal 50 kohm segments put the target at two thirds of vdd
XRT2 target tb vss rppd w=1u l=192u b=0 $ matched to XRT1
XRT3 tb vss vss rppd w=1u l=192u b=0 $ matched to XRT1
XRX x target vss rppd w=1u l=770u b=0 $ 200 kohm, a DC path for x while the carrier is stopped; without it the operating point fails at ss_cold

* reference sink and its copy; the source resistors lift the hold node into the amplifier's
* output range at ff_cold, where a bare NMOS would need less than the amplifier can reach
XMN m hold sn vss sg13_lv_nmos w=4u l=2u ng=4 $ four 1 um fingers, 20 uA
XRN sn vss vss rppd w=1u l=58u b=0 $ 15 kohm
XMN2 unit hold sn2 vss sg13_lv_nmos w=4u l=2u ng=4 $ separate instance matched to XMN
XRN2 sn2 vss vss rppd w=1u l=58u b=0
XMPD unit unit vdd vdd sg13_lv_pmos w=32u l=1u ng=8 $ four units of two 4 um fingers
Cwire_unit unit vss 20f

* carrier activity: each phase recharges its own node, and a node that a missing phase leaves
* to the sink falls past the NAND's threshold in about 2 ns
XMAC seen_charge charge_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum switch, recharges its node each high phase
XMAE seen_empty empty_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum switch, recharges its node each low phase
XMSC1 seen_charge tail_ref vss vss sg13_lv_nmos w=4u l=1u ng=2 $ one floor unit, drains its node when the phase is missing
XMSE1 seen_empty tail_ref vss vss sg13_lv_nmos w=4u l=1u ng=2 $ one floor unit, as XMSC1
Xactive seen_charge seen_empty active_b vdd vss pwm_gen_nand2
Xactive2 active_b active vdd vss pwm_gen_inv

* steer the sink onto a dummy while the carrier is stopped, so that x holds its charge
XMSX m active_b x vdd sg13_lv_pmos w=2u l=0.13u $ minimum-length switch, the sink's path to x
XMSD dump active vdd vdd sg13_lv_pmos w=2u l=0.13u $ minimum-length switch, the sink's path to the dummy
XMDD m m dump vdd sg13_lv_pmos w=8u l=0.5u $ holds m near x, so that XMN stays saturated and its gate charge stays put

* servo x to the target. The amplifier is stopped while the carrier is stopped, and hold then
* keeps its charge. x runs down during the 2 ns that the activity nodes take, so the amplifier
* runs on a 0.3 uA tail once the reference is ready, which keeps that slew to about 2 mV at hold
XMTC tail_ref ifloor vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ one 5 uA unit of the floor reference
XMTD tail_ref tail_ref vss vss sg13_lv_nmos w=4u l=1u ng=2 $ diode of the floor unit for the tails and the activity drains
XMTF tail_fast tail_ref vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 5 uA until ready
XMTFE tail_fast_on ready_b tail_fast vss sg13_lv_nmos w=1u l=0.13u $ minimum switch
XMTFP tail active tail_fast_on vss sg13_lv_nmos w=1u l=0.13u $ minimum switch
XMTS tail_slow tail_ref vss vss sg13_lv_nmos w=1u l=4u $ about 0.3 uA once ready
XMTSP tail active tail_slow vss sg13_lv_nmos w=1u l=0.13u $ minimum switch
XMIA load x tail vss sg13_lv_nmos w=4u l=1u $ input pair, L 1 um for matching
XMIB hold target tail vss sg13_lv_nmos w=4u l=1u $ separate instance matched to XMIA
XMLA load load vdd vdd sg13_lv_pmos w=2u l=1u $ mirror load of the pair
XMLB hold load vdd vdd sg13_lv_pmos w=2u l=1u $ matched to XMLA
XCH hold vss cap_cmim w=11.5u l=11.5u $ 0.2 pF beside 0.2 pF of gates, crossover near 30 MHz

* preset from the floor reference at power-up: a quarter of XMN carrying one unit
XMPC preset_d ifloor vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ one floor unit for the preset
XMNP preset_d hold sp vss sg13_lv_nmos w=1u l=2u $ a quarter of XMN's width at its length
XRNP sp vss vss rppd w=1u l=232u b=0 $ four times XRN
XMPS preset_d preset_b hold vdd sg13_lv_pmos w=1u l=0.13u $ minimum switch, on only while the carrier is stopped and the reference is not ready

* ready timer: charges while the carrier runs, bleeds away after about a microsecond without it
XMRC timer_src ifloor vdd vdd sg13_lv_pmos w=4u l=1u $ half a floor unit charges the timer
XMRS timer active_b timer_src vdd sg13_lv_pmos w=1u l=0.13u $ minimum switch, charges only while the carrier runs
XMRL timer tail_ref vss vss sg13_lv_nmos w=0.5u l=10u $ about 60 nA
XCR timer vss cap_cmim w=6.8u l=6.8u $ 70 fF, about 19 ns at tt and 30 ns at ss_cold
Xready1 timer ready_b vdd vss pwm_gen_inv
Xready2 ready_b ready vdd vss pwm_gen_inv

* preset only while the carrier is stopped and the reference is not ready
Xpreset active_b ready_b preset_b vdd vss pwm_gen_nand2

.ends pwm_ref
