* Ranpulse top level

.include detector.spice

.subckt ranpulse vdd vdd_drv vdrain vss clk_rf vcmd mode en rfout vint

Xpwm clk_rf vint vrep en ifloor pwm run_pwm vdd vss pwm_gen
Xdrain vdrain run_pwm run vdd vss drain_sense
Xdrv pwm gate vdd_drv vss driver
Xpa gate vdrain rfout vss pa_core
Xdet rfout vbias vbias vdet vrep vdd vss detector
Xcmd vcmd sum ibias_cmd vdd vss cmd_in
Xint vdet vrep sum vint vint run mode ibias_int vdd vss integrator
Xbias ibias_int ibias_cmd ifloor iref_comp vbias iclamp vdd vss bias
Xcomp iref_comp sum vdd vss icomp
Xclamp vint vrep sum iclamp vdd vss vint_clamp

* wire-load estimates between blocks
Cwire_pwm pwm vss 10f
Cwire_vdet vdet vss 20f
Cwire_vrep vrep vss 20f
Cwire_sum sum vss 15f
Cwire_vint vint vss 20f
Cwire_run run vss 20f
Cwire_bias ibias_int vss 20f
Cwire_iclamp iclamp vss 20f

.ends ranpulse
