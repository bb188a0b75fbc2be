* Compensation current

.subckt icomp iref_comp icomp vdd vss

* PMOS mirror of identical 2 um by 30 um units, long for strong inversion and matching
XMD iref_comp gate vdd vdd sg13_lv_pmos w=192u l=30u ng=96 $ diode, 96 units take the 3.4 uA reference
XMO icomp gate vdd vdd sg13_lv_pmos w=10u l=30u ng=5 $ five units, 0.18 uA at tt, which sets c near 18 mV at tt for the 6 dB step ratio; 30 um rather than 40 um shortens the diode's time constant by about a third for the 5 us start-up

* slew aid for the 43 pF diode gate
* The diode closes through XRs, which carries no current once settled. While the reference exceeds
* the diode current, the drop across XRs turns XMH on and pulls the gate down. XMK returns an
* undershoot faster than XRs alone.
XRs iref_comp gate vss rhigh w=0.5u l=61.2u b=0 $ 200 kohm, large enough to turn XMH on at ss_cold; 300 kohm with the extracted wiring left icomp 5.2 us to settle there
XMH vss iref_comp gate gate sg13_lv_pmos w=2u l=0.5u $ pull-down, sized in simulation against the gate undershoot at tt
XMK gate gate iref_comp iref_comp sg13_lv_pmos w=20u l=0.5u $ clamp across XRs, off with no drop; wide for a low threshold

.ends icomp
