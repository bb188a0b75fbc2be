Detector plus integrator offset, referred to the detector input

.include cells/detector.spice

* Both detector gates hang on the one vbias; Vx sits in series with the replica's gate bias
* only to find the null. With the bank open in DC the op-amp runs open loop, so the value of
* Vx that puts vint at mid-swing is the offset, with its sign moved to the main input.

Vdd vdd 0 {vdd}
Xbias ibias_int ibias_cmd ifloor iref_comp vbias iclamp vdd 0 bias
Vcomp vdd iref_comp 0
Vfloor vdd ifloor 0
Vx vbias_rep vbias 0
Xdet rfout vbias vbias_rep vdet vrep vdd 0 detector
Rout rfout 0 50
Xcmd 0 sum ibias_cmd vdd 0 cmd_in
Xint vdet vrep sum vint vint run mode ibias_int vdd 0 integrator
Xclamp vint vrep sum iclamp vdd 0 vint_clamp
Vrun run 0 {vdd}
Vmode mode 0 {vdd}
Cwire_vint vint 0 100f

.control
dc vx -30m 30m 0.1m
meas dc vx_null when v(vint)=0.6
let offset_mv = -1000 * vx_null
echo "offset_mv = $&offset_mv"
.endc

.end
