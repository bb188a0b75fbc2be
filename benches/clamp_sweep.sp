Top clamp current against vint above the reset level

.include cells/detector.spice

* vrep comes from the real bias and detector; sum is held at vrep as the integrator holds it,
* and Vsum reads the clamp current. The PWM generator is loaded on vint and vrep as at the top.
Vdd vdd 0 {vdd}
Xbias ibias_int ibias_cmd ifloor iref_comp vbias iclamp vdd 0 bias
Vint vdd ibias_int 0
Vcmd vdd ibias_cmd 0
Vcomp vdd iref_comp 0
Xdet rfout vbias vbias vdet vrep vdd 0 detector
Rrf rfout 0 50
Esum sum_src 0 vrep 0 1
Vsum sum_src sum 0
Erep vint_rep 0 vrep 0 1
Vabove vint vint_rep 0
Xclamp vint vrep sum iclamp vdd 0 vint_clamp
Xpwm 0 vint vrep 0 ifloor pwm run vdd 0 pwm_gen

.control
dc vabove 0.1 0.6 1m
let clamp_ua = -1e6 * i(vsum)
meas dc start_v when clamp_ua=0.1 rise=1
meas dc hold_v when clamp_ua=2 rise=1
let below = start_v - 0.05
meas dc leak_ua find clamp_ua at=$&below
meas dc max_ua max clamp_ua

* full steal: the line's bias within 2 mV of its value at the top of the sweep
meas dc line_top find v(xpwm.nline) at=0.6
let line_near = line_top + 0.002
meas dc steal_v when v(xpwm.nline)=$&line_near fall=1
let start_mv = 1000 * start_v
let hold_mv = 1000 * hold_v
let steal_mv = 1000 * steal_v
let leak_na = 1000 * leak_ua
echo "start_mv = $&start_mv"
echo "hold_mv = $&hold_mv"
echo "leak_na = $&leak_na"
echo "max_ua = $&max_ua"
echo "steal_mv = $&steal_mv"
.endc

.end
