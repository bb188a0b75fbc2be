detector envelope poles and gain

.include cells/detector.spice

* supplies
vdd_bias vdd_bias 0 {vdd}
vdd_full vdd_full 0 {vdd}
vdd_low vdd_low 0 {vdd}

* gate bias stand-in: the bias block's diode copy of the follower at its current density
ibias vdd_bias vbias 1.8u
xmcopy vbias vbias copy_tail 0 sg13_lv_nmos w=30u l=0.5u ng=3
xrcopy copy_tail 0 0 rppd w=1u l=600u b=0
xcdecouple vbias 0 cap_cmim w=81.6u l=81.6u

* rfout at full command (0.862 V peak) and 12 dB down, both stepped up by 2 percent at 300 ns
.param tstep=300n
.param emf_full=0.824
.param emf_low=0.206
bsource_full source_full 0 v = emf_full*(1+0.02*min(max((time-tstep)/0.2n,0),1))*sin(2*pi*1e9*time)
rsource_full source_full rf_full 50
bsource_low source_low 0 v = emf_low*(1+0.02*min(max((time-tstep)/0.2n,0),1))*sin(2*pi*1e9*time)
rsource_low source_low rf_low 50

* devices under test
xfull rf_full vbias vbias vdet_full vrep_full vdd_full 0 detector
xlow rf_low vbias vbias vdet_low vrep_low vdd_low 0 detector

* integrator input resistor to a virtual ground at vrep, op-amp gate on vrep
xrint_full vdet_full sum_full 0 rppd w=0.5u l=194u b=0
esum_full sum_full 0 vrep_full 0 1
xcgate_full vrep_full 0 cap_cmim w=5.7u l=5.7u
xrint_low vdet_low sum_low 0 rppd w=0.5u l=194u b=0
esum_low sum_low 0 vrep_low 0 1
xcgate_low vrep_low 0 cap_cmim w=5.7u l=5.7u

.options method=gear reltol=1e-4
.save v(vbias) v(xfull.tap) v(xfull.xpair.hold) v(vdet_full) v(vrep_full) i(vdd_full) v(vdd_full)
+ v(xlow.tap) v(xlow.xpair.hold) v(vdet_low) v(vrep_low)

.control
tran 5p 400n 250n 5p

* settled levels before the step
let d_full = v(vdet_full) - v(vrep_full)
let d_low = v(vdet_low) - v(vrep_low)
let p_full = -vdd_full#branch * v(vdd_full)
meas tran meas_vrep avg v(vrep_full) from=260n to=299n
meas tran meas_vbias avg v(vbias) from=260n to=299n
meas tran meas_d_full avg d_full from=260n to=299n
meas tran meas_d_low avg d_low from=260n to=299n
meas tran meas_power avg p_full from=260n to=299n
let d_300mv_mv = meas_d_full * 1000
let d_75mv_mv = meas_d_low * 1000
let power_uw = meas_power * 1e6
echo "vrep_v = $&meas_vrep"
echo "vbias_v = $&meas_vbias"
echo "d_300mv_mv = $&d_300mv_mv"
echo "d_75mv_mv = $&d_75mv_mv"
echo "detector_power_uw = $&power_uw"

* waveforms for the pole fits
wrdata detector_pole.txt v(xfull.tap) v(xfull.xpair.hold) v(vdet_full) v(vrep_full) v(xlow.tap) v(xlow.xpair.hold) v(vdet_low) v(vrep_low)
.endc
.end
