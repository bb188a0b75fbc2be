Detector transfer

.include cells/detector.spice

* power and bias the blocks
Vdd vdd 0 {vdd}
Xbias ibias_int ibias_cmd ifloor iref_comp vbias vdd vdd 0 bias
Vint vdd ibias_int 0
Vfloor vdd ifloor 0
Xcomp iref_comp comp_out vdd 0 icomp
Vsum_comp comp_out 0 0.3

* hold the command input's summing node at 0.3 V
Vcmd vcmd 0 0.6
Xcmd vcmd cmd_out ibias_cmd vdd 0 cmd_in
Vsum_cmd cmd_out 0 0.3

* read a copy of the integrator's input resistor at 0.1 V
XRin_copy rin_top 0 0 rppd w=0.5u l=196.6u b=0
Vrin rin_top 0 0.1

* drive rfout from 50 ohm with the stage's harmonics at full command, in 3 dB steps
Bsource0 source0 0 v = 1.00000*(sin(2*pi*1e9*time) + 0.1*sin(2*pi*2e9*time) + 0.0447*sin(2*pi*3e9*time))
Rsource0 source0 rf0 50
Xdet0 rf0 vbias vbias vdet0 vrep0 vdd 0 detector
XRint0 vdet0 sum0 0 rppd w=0.5u l=196.6u b=0
Esum0 sum0 0 vrep0 0 1
XCgate0 vrep0 0 cap_cmim w=5.7u l=5.7u
Bsource1 source1 0 v = 0.70795*(sin(2*pi*1e9*time) + 0.1*sin(2*pi*2e9*time) + 0.0447*sin(2*pi*3e9*time))
Rsource1 source1 rf1 50
Xdet1 rf1 vbias vbias vdet1 vrep1 vdd 0 detector
XRint1 vdet1 sum1 0 rppd w=0.5u l=196.6u b=0
Esum1 sum1 0 vrep1 0 1
XCgate1 vrep1 0 cap_cmim w=5.7u l=5.7u
Bsource2 source2 0 v = 0.50119*(sin(2*pi*1e9*time) + 0.1*sin(2*pi*2e9*time) + 0.0447*sin(2*pi*3e9*time))
Rsource2 source2 rf2 50
Xdet2 rf2 vbias vbias vdet2 vrep2 vdd 0 detector
XRint2 vdet2 sum2 0 rppd w=0.5u l=196.6u b=0
Esum2 sum2 0 vrep2 0 1
XCgate2 vrep2 0 cap_cmim w=5.7u l=5.7u
Bsource3 source3 0 v = 0.35481*(sin(2*pi*1e9*time) + 0.1*sin(2*pi*2e9*time) + 0.0447*sin(2*pi*3e9*time))
Rsource3 source3 rf3 50
Xdet3 rf3 vbias vbias vdet3 vrep3 vdd 0 detector
XRint3 vdet3 sum3 0 rppd w=0.5u l=196.6u b=0
Esum3 sum3 0 vrep3 0 1
XCgate3 vrep3 0 cap_cmim w=5.7u l=5.7u
Bsource4 source4 0 v = 0.25119*(sin(2*pi*1e9*time) + 0.1*sin(2*pi*2e9*time) + 0.0447*sin(2*pi*3e9*time))
Rsource4 source4 rf4 50
Xdet4 rf4 vbias vbias vdet4 vrep4 vdd 0 detector
XRint4 vdet4 sum4 0 rppd w=0.5u l=196.6u b=0
Esum4 sum4 0 vrep4 0 1
XCgate4 vrep4 0 cap_cmim w=5.7u l=5.7u
Bsource5 source5 0 v = 0.17783*(sin(2*pi*1e9*time) + 0.1*sin(2*pi*2e9*time) + 0.0447*sin(2*pi*3e9*time))
Rsource5 source5 rf5 50
Xdet5 rf5 vbias vbias vdet5 vrep5 vdd 0 detector
XRint5 vdet5 sum5 0 rppd w=0.5u l=196.6u b=0
Esum5 sum5 0 vrep5 0 1
XCgate5 vrep5 0 cap_cmim w=5.7u l=5.7u
Bsource6 source6 0 v = 0.12589*(sin(2*pi*1e9*time) + 0.1*sin(2*pi*2e9*time) + 0.0447*sin(2*pi*3e9*time))
Rsource6 source6 rf6 50
Xdet6 rf6 vbias vbias vdet6 vrep6 vdd 0 detector
XRint6 vdet6 sum6 0 rppd w=0.5u l=196.6u b=0
Esum6 sum6 0 vrep6 0 1
XCgate6 vrep6 0 cap_cmim w=5.7u l=5.7u
Bsource7 source7 0 v = 0.08913*(sin(2*pi*1e9*time) + 0.1*sin(2*pi*2e9*time) + 0.0447*sin(2*pi*3e9*time))
Rsource7 source7 rf7 50
Xdet7 rf7 vbias vbias vdet7 vrep7 vdd 0 detector
XRint7 vdet7 sum7 0 rppd w=0.5u l=196.6u b=0
Esum7 sum7 0 vrep7 0 1
XCgate7 vrep7 0 cap_cmim w=5.7u l=5.7u

.options method=gear reltol=1e-4
.control

* sweep the command and compensation currents
dc vcmd 0 0.6 0.025
let icmd_ua = -1e6 * vsum_cmd#branch
let icomp_ua = 1e6 * vsum_comp#branch
let rin_kohm = -1e-4 / vrin#branch
wrdata detector_transfer_dc.txt icmd_ua icomp_ua rin_kohm
let n = length(icmd_ua) - 1
let icmd_full_ua = icmd_ua[n]
let icomp_full_ua = icomp_ua[n]
let rin_full_kohm = rin_kohm[n]
echo "icmd_full_ua = $&icmd_full_ua"
echo "icomp_ua = $&icomp_full_ua"
echo "rin_kohm = $&rin_full_kohm"

* settle the detector at each level
save v(rf0) v(xdet0.tap) v(vdet0) v(vrep0) v(rf1) v(xdet1.tap) v(vdet1) v(vrep1) v(rf2) v(xdet2.tap) v(vdet2) v(vrep2) v(rf3) v(xdet3.tap) v(vdet3) v(vrep3) v(rf4) v(xdet4.tap) v(vdet4) v(vrep4) v(rf5) v(xdet5.tap) v(vdet5) v(vrep5) v(rf6) v(xdet6.tap) v(vdet6) v(vrep6) v(rf7) v(xdet7.tap) v(vdet7) v(vrep7)
tran 5p 120n 90n 10p
let taps = vector(8)
let rfs = vector(8)
let readings = vector(8)
fourier 1e9 v(rf0) v(xdet0.tap)
let amplitude = fourier11[1]
let rfs[0] = amplitude[1]
let amplitude = fourier12[1]
let taps[0] = amplitude[1]
let difference = v(vdet0) - v(vrep0)
meas tran reading0 avg difference from=100n to=120n
let readings[0] = reading0
let tap_mv = 1000 * taps[0]
let reading_mv = 1000 * reading0
echo "tap_0db_mv = $&tap_mv"
echo "d_0db_mv = $&reading_mv"
fourier 1e9 v(rf1) v(xdet1.tap)
let amplitude = fourier21[1]
let rfs[1] = amplitude[1]
let amplitude = fourier22[1]
let taps[1] = amplitude[1]
let difference = v(vdet1) - v(vrep1)
meas tran reading1 avg difference from=100n to=120n
let readings[1] = reading1
let tap_mv = 1000 * taps[1]
let reading_mv = 1000 * reading1
echo "tap_3db_mv = $&tap_mv"
echo "d_3db_mv = $&reading_mv"
fourier 1e9 v(rf2) v(xdet2.tap)
let amplitude = fourier31[1]
let rfs[2] = amplitude[1]
let amplitude = fourier32[1]
let taps[2] = amplitude[1]
let difference = v(vdet2) - v(vrep2)
meas tran reading2 avg difference from=100n to=120n
let readings[2] = reading2
let tap_mv = 1000 * taps[2]
let reading_mv = 1000 * reading2
echo "tap_6db_mv = $&tap_mv"
echo "d_6db_mv = $&reading_mv"
fourier 1e9 v(rf3) v(xdet3.tap)
let amplitude = fourier41[1]
let rfs[3] = amplitude[1]
let amplitude = fourier42[1]
let taps[3] = amplitude[1]
let difference = v(vdet3) - v(vrep3)
meas tran reading3 avg difference from=100n to=120n
let readings[3] = reading3
let tap_mv = 1000 * taps[3]
let reading_mv = 1000 * reading3
echo "tap_9db_mv = $&tap_mv"
echo "d_9db_mv = $&reading_mv"
fourier 1e9 v(rf4) v(xdet4.tap)
let amplitude = fourier51[1]
let rfs[4] = amplitude[1]
let amplitude = fourier52[1]
let taps[4] = amplitude[1]
let difference = v(vdet4) - v(vrep4)
meas tran reading4 avg difference from=100n to=120n
let readings[4] = reading4
let tap_mv = 1000 * taps[4]
let reading_mv = 1000 * reading4
echo "tap_12db_mv = $&tap_mv"
echo "d_12db_mv = $&reading_mv"
fourier 1e9 v(rf5) v(xdet5.tap)
let amplitude = fourier61[1]
let rfs[5] = amplitude[1]
let amplitude = fourier62[1]
let taps[5] = amplitude[1]
let difference = v(vdet5) - v(vrep5)
meas tran reading5 avg difference from=100n to=120n
let readings[5] = reading5
let tap_mv = 1000 * taps[5]
let reading_mv = 1000 * reading5
echo "tap_15db_mv = $&tap_mv"
echo "d_15db_mv = $&reading_mv"
fourier 1e9 v(rf6) v(xdet6.tap)
let amplitude = fourier71[1]
let rfs[6] = amplitude[1]
let amplitude = fourier72[1]
let taps[6] = amplitude[1]
let difference = v(vdet6) - v(vrep6)
meas tran reading6 avg difference from=100n to=120n
let readings[6] = reading6
let tap_mv = 1000 * taps[6]
let reading_mv = 1000 * reading6
echo "tap_18db_mv = $&tap_mv"
echo "d_18db_mv = $&reading_mv"
fourier 1e9 v(rf7) v(xdet7.tap)
let amplitude = fourier81[1]
let rfs[7] = amplitude[1]
let amplitude = fourier82[1]
let taps[7] = amplitude[1]
let difference = v(vdet7) - v(vrep7)
meas tran reading7 avg difference from=100n to=120n
let readings[7] = reading7
let tap_mv = 1000 * taps[7]
let reading_mv = 1000 * reading7
echo "tap_21db_mv = $&tap_mv"
echo "d_21db_mv = $&reading_mv"
* write the table for the post script
setplot new
let level = vector(8)
let tap_v = tran1.taps
let rf_v = tran1.rfs
let d_v = tran1.readings
setscale level
wrdata detector_transfer.txt tap_v d_v rf_v
.endc

.end
