Detector trap on the stage's waveform

.include cells/detector.spice

* power and bias the blocks
Vdd vdd 0 {vdd}
Vdrain vdrain 0 {vdrain}
Xbias ibias_int ibias_cmd ifloor iref_comp vbias vdd vdd 0 bias
Vint vdd ibias_int 0
Vcmd vdd ibias_cmd 0
Vfloor vdd ifloor 0
Vcomp vdd iref_comp 0

* run the stage at 10 % duty from rest, with the detector as its tap load
Vpwm10 pwm_source10 0 pulse(0 {vdd} 0.2n 30p 30p 70p 1n)
Rpwm10 pwm_source10 pwm10 300
Xdrv10 pwm10 gate10 vdd 0 driver
Xpa10 gate10 vdrain rf10 0 pa_core
Rload10 rf10 0 50
Xdet10 rf10 vbias vbias vdet10 vrep10 vdd 0 detector
XRint10 vdet10 sum10 0 rppd w=0.5u l=196.6u b=0
Esum10 sum10 0 vrep10 0 1
XCgate10 vrep10 0 cap_cmim w=5.7u l=5.7u

* run it at 15 %
Vpwm15 pwm_source15 0 pulse(0 {vdd} 0.2n 30p 30p 120p 1n)
Rpwm15 pwm_source15 pwm15 300
Xdrv15 pwm15 gate15 vdd 0 driver
Xpa15 gate15 vdrain rf15 0 pa_core
Rload15 rf15 0 50
Xdet15 rf15 vbias vbias vdet15 vrep15 vdd 0 detector
XRint15 vdet15 sum15 0 rppd w=0.5u l=196.6u b=0
Esum15 sum15 0 vrep15 0 1
XCgate15 vrep15 0 cap_cmim w=5.7u l=5.7u

* run it at 20 %
Vpwm20 pwm_source20 0 pulse(0 {vdd} 0.2n 30p 30p 170p 1n)
Rpwm20 pwm_source20 pwm20 300
Xdrv20 pwm20 gate20 vdd 0 driver
Xpa20 gate20 vdrain rf20 0 pa_core
Rload20 rf20 0 50
Xdet20 rf20 vbias vbias vdet20 vrep20 vdd 0 detector
XRint20 vdet20 sum20 0 rppd w=0.5u l=196.6u b=0
Esum20 sum20 0 vrep20 0 1
XCgate20 vrep20 0 cap_cmim w=5.7u l=5.7u

* run it at 25 %
Vpwm25 pwm_source25 0 pulse(0 {vdd} 0.2n 30p 30p 220p 1n)
Rpwm25 pwm_source25 pwm25 300
Xdrv25 pwm25 gate25 vdd 0 driver
Xpa25 gate25 vdrain rf25 0 pa_core
Rload25 rf25 0 50
Xdet25 rf25 vbias vbias vdet25 vrep25 vdd 0 detector
XRint25 vdet25 sum25 0 rppd w=0.5u l=196.6u b=0
Esum25 sum25 0 vrep25 0 1
XCgate25 vrep25 0 cap_cmim w=5.7u l=5.7u

* run it at 30 %
Vpwm30 pwm_source30 0 pulse(0 {vdd} 0.2n 30p 30p 270p 1n)
Rpwm30 pwm_source30 pwm30 300
Xdrv30 pwm30 gate30 vdd 0 driver
Xpa30 gate30 vdrain rf30 0 pa_core
Rload30 rf30 0 50
Xdet30 rf30 vbias vbias vdet30 vrep30 vdd 0 detector
XRint30 vdet30 sum30 0 rppd w=0.5u l=196.6u b=0
Esum30 sum30 0 vrep30 0 1
XCgate30 vrep30 0 cap_cmim w=5.7u l=5.7u

* run it at 35 %
Vpwm35 pwm_source35 0 pulse(0 {vdd} 0.2n 30p 30p 320p 1n)
Rpwm35 pwm_source35 pwm35 300
Xdrv35 pwm35 gate35 vdd 0 driver
Xpa35 gate35 vdrain rf35 0 pa_core
Rload35 rf35 0 50
Xdet35 rf35 vbias vbias vdet35 vrep35 vdd 0 detector
XRint35 vdet35 sum35 0 rppd w=0.5u l=196.6u b=0
Esum35 sum35 0 vrep35 0 1
XCgate35 vrep35 0 cap_cmim w=5.7u l=5.7u

* run it at 40 %
Vpwm40 pwm_source40 0 pulse(0 {vdd} 0.2n 30p 30p 370p 1n)
Rpwm40 pwm_source40 pwm40 300
Xdrv40 pwm40 gate40 vdd 0 driver
Xpa40 gate40 vdrain rf40 0 pa_core
Rload40 rf40 0 50
Xdet40 rf40 vbias vbias vdet40 vrep40 vdd 0 detector
XRint40 vdet40 sum40 0 rppd w=0.5u l=196.6u b=0
Esum40 sum40 0 vrep40 0 1
XCgate40 vrep40 0 cap_cmim w=5.7u l=5.7u

* run it at 45 %
Vpwm45 pwm_source45 0 pulse(0 {vdd} 0.2n 30p 30p 420p 1n)
Rpwm45 pwm_source45 pwm45 300
Xdrv45 pwm45 gate45 vdd 0 driver
Xpa45 gate45 vdrain rf45 0 pa_core
Rload45 rf45 0 50
Xdet45 rf45 vbias vbias vdet45 vrep45 vdd 0 detector
XRint45 vdet45 sum45 0 rppd w=0.5u l=196.6u b=0
Esum45 sum45 0 vrep45 0 1
XCgate45 vrep45 0 cap_cmim w=5.7u l=5.7u

* drive sine copies from 1.45 V down 18 dB in 3 dB steps, which turn each duty's reading into
* an equivalent sine amplitude
Vsine0 sine_source0 0 sin(0 1.4500 1g 0 0 0)
Rsine0 sine_source0 sine0 50
Xref0 sine0 vbias vbias vdet_ref0 vrep_ref0 vdd 0 detector
XRint_ref0 vdet_ref0 sum_ref0 0 rppd w=0.5u l=196.6u b=0
Esum_ref0 sum_ref0 0 vrep_ref0 0 1
XCgate_ref0 vrep_ref0 0 cap_cmim w=5.7u l=5.7u
Vsine1 sine_source1 0 sin(0 1.0265 1g 0 0 0)
Rsine1 sine_source1 sine1 50
Xref1 sine1 vbias vbias vdet_ref1 vrep_ref1 vdd 0 detector
XRint_ref1 vdet_ref1 sum_ref1 0 rppd w=0.5u l=196.6u b=0
Esum_ref1 sum_ref1 0 vrep_ref1 0 1
XCgate_ref1 vrep_ref1 0 cap_cmim w=5.7u l=5.7u
Vsine2 sine_source2 0 sin(0 0.7267 1g 0 0 0)
Rsine2 sine_source2 sine2 50
Xref2 sine2 vbias vbias vdet_ref2 vrep_ref2 vdd 0 detector
XRint_ref2 vdet_ref2 sum_ref2 0 rppd w=0.5u l=196.6u b=0
Esum_ref2 sum_ref2 0 vrep_ref2 0 1
XCgate_ref2 vrep_ref2 0 cap_cmim w=5.7u l=5.7u
Vsine3 sine_source3 0 sin(0 0.5145 1g 0 0 0)
Rsine3 sine_source3 sine3 50
Xref3 sine3 vbias vbias vdet_ref3 vrep_ref3 vdd 0 detector
XRint_ref3 vdet_ref3 sum_ref3 0 rppd w=0.5u l=196.6u b=0
Esum_ref3 sum_ref3 0 vrep_ref3 0 1
XCgate_ref3 vrep_ref3 0 cap_cmim w=5.7u l=5.7u
Vsine4 sine_source4 0 sin(0 0.3642 1g 0 0 0)
Rsine4 sine_source4 sine4 50
Xref4 sine4 vbias vbias vdet_ref4 vrep_ref4 vdd 0 detector
XRint_ref4 vdet_ref4 sum_ref4 0 rppd w=0.5u l=196.6u b=0
Esum_ref4 sum_ref4 0 vrep_ref4 0 1
XCgate_ref4 vrep_ref4 0 cap_cmim w=5.7u l=5.7u
Vsine5 sine_source5 0 sin(0 0.2579 1g 0 0 0)
Rsine5 sine_source5 sine5 50
Xref5 sine5 vbias vbias vdet_ref5 vrep_ref5 vdd 0 detector
XRint_ref5 vdet_ref5 sum_ref5 0 rppd w=0.5u l=196.6u b=0
Esum_ref5 sum_ref5 0 vrep_ref5 0 1
XCgate_ref5 vrep_ref5 0 cap_cmim w=5.7u l=5.7u
Vsine6 sine_source6 0 sin(0 0.1825 1g 0 0 0)
Rsine6 sine_source6 sine6 50
Xref6 sine6 vbias vbias vdet_ref6 vrep_ref6 vdd 0 detector
XRint_ref6 vdet_ref6 sum_ref6 0 rppd w=0.5u l=196.6u b=0
Esum_ref6 sum_ref6 0 vrep_ref6 0 1
XCgate_ref6 vrep_ref6 0 cap_cmim w=5.7u l=5.7u

.control
save v(rf10) v(xdet10.tap) v(vdet10) v(vrep10) v(rf15) v(xdet15.tap) v(vdet15) v(vrep15) v(rf20) v(xdet20.tap) v(vdet20) v(vrep20) v(rf25) v(xdet25.tap) v(vdet25) v(vrep25) v(rf30) v(xdet30.tap) v(vdet30) v(vrep30) v(rf35) v(xdet35.tap) v(vdet35) v(vrep35) v(rf40) v(xdet40.tap) v(vdet40) v(vrep40) v(rf45) v(xdet45.tap) v(vdet45) v(vrep45) v(xref0.tap) v(vdet_ref0) v(vrep_ref0) v(xref1.tap) v(vdet_ref1) v(vrep_ref1) v(xref2.tap) v(vdet_ref2) v(vrep_ref2) v(xref3.tap) v(vdet_ref3) v(vrep_ref3) v(xref4.tap) v(vdet_ref4) v(vrep_ref4) v(xref5.tap) v(vdet_ref5) v(vrep_ref5) v(xref6.tap) v(vdet_ref6) v(vrep_ref6)
tran 5p 60n 0 5p

* take the harmonics at rfout and at the tap, and the readings
let rf1s = vector(8)
let rf2s = vector(8)
let rf3s = vector(8)
let tap1s = vector(8)
let tap2s = vector(8)
let tap3s = vector(8)
let readings = vector(8)
let ref_taps = vector(7)
let ref_readings = vector(7)
fourier 1e9 v(rf10) v(xdet10.tap)
let harmonic = fourier11[1]
let rf1s[0] = harmonic[1]
let rf2s[0] = harmonic[2]
let rf3s[0] = harmonic[3]
let harmonic = fourier12[1]
let tap1s[0] = harmonic[1]
let tap2s[0] = harmonic[2]
let tap3s[0] = harmonic[3]
let difference = v(vdet10) - v(vrep10)
meas tran reading10 avg difference from=50n to=60n
let readings[0] = reading10
fourier 1e9 v(rf15) v(xdet15.tap)
let harmonic = fourier21[1]
let rf1s[1] = harmonic[1]
let rf2s[1] = harmonic[2]
let rf3s[1] = harmonic[3]
let harmonic = fourier22[1]
let tap1s[1] = harmonic[1]
let tap2s[1] = harmonic[2]
let tap3s[1] = harmonic[3]
let difference = v(vdet15) - v(vrep15)
meas tran reading15 avg difference from=50n to=60n
let readings[1] = reading15
fourier 1e9 v(rf20) v(xdet20.tap)
let harmonic = fourier31[1]
let rf1s[2] = harmonic[1]
let rf2s[2] = harmonic[2]
let rf3s[2] = harmonic[3]
let harmonic = fourier32[1]
let tap1s[2] = harmonic[1]
let tap2s[2] = harmonic[2]
let tap3s[2] = harmonic[3]
let difference = v(vdet20) - v(vrep20)
meas tran reading20 avg difference from=50n to=60n
let readings[2] = reading20
fourier 1e9 v(rf25) v(xdet25.tap)
let harmonic = fourier41[1]
let rf1s[3] = harmonic[1]
let rf2s[3] = harmonic[2]
let rf3s[3] = harmonic[3]
let harmonic = fourier42[1]
let tap1s[3] = harmonic[1]
let tap2s[3] = harmonic[2]
let tap3s[3] = harmonic[3]
let difference = v(vdet25) - v(vrep25)
meas tran reading25 avg difference from=50n to=60n
let readings[3] = reading25
fourier 1e9 v(rf30) v(xdet30.tap)
let harmonic = fourier51[1]
let rf1s[4] = harmonic[1]
let rf2s[4] = harmonic[2]
let rf3s[4] = harmonic[3]
let harmonic = fourier52[1]
let tap1s[4] = harmonic[1]
let tap2s[4] = harmonic[2]
let tap3s[4] = harmonic[3]
let difference = v(vdet30) - v(vrep30)
meas tran reading30 avg difference from=50n to=60n
let readings[4] = reading30
fourier 1e9 v(rf35) v(xdet35.tap)
let harmonic = fourier61[1]
let rf1s[5] = harmonic[1]
let rf2s[5] = harmonic[2]
let rf3s[5] = harmonic[3]
let harmonic = fourier62[1]
let tap1s[5] = harmonic[1]
let tap2s[5] = harmonic[2]
let tap3s[5] = harmonic[3]
let difference = v(vdet35) - v(vrep35)
meas tran reading35 avg difference from=50n to=60n
let readings[5] = reading35
fourier 1e9 v(rf40) v(xdet40.tap)
let harmonic = fourier71[1]
let rf1s[6] = harmonic[1]
let rf2s[6] = harmonic[2]
let rf3s[6] = harmonic[3]
let harmonic = fourier72[1]
let tap1s[6] = harmonic[1]
let tap2s[6] = harmonic[2]
let tap3s[6] = harmonic[3]
let difference = v(vdet40) - v(vrep40)
meas tran reading40 avg difference from=50n to=60n
let readings[6] = reading40
fourier 1e9 v(rf45) v(xdet45.tap)
let harmonic = fourier81[1]
let rf1s[7] = harmonic[1]
let rf2s[7] = harmonic[2]
let rf3s[7] = harmonic[3]
let harmonic = fourier82[1]
let tap1s[7] = harmonic[1]
let tap2s[7] = harmonic[2]
let tap3s[7] = harmonic[3]
let difference = v(vdet45) - v(vrep45)
meas tran reading45 avg difference from=50n to=60n
let readings[7] = reading45
fourier 1e9 v(xref0.tap)
let harmonic = fourier91[1]
let ref_taps[0] = harmonic[1]
let difference = v(vdet_ref0) - v(vrep_ref0)
meas tran reading_ref0 avg difference from=50n to=60n
let ref_readings[0] = reading_ref0
fourier 1e9 v(xref1.tap)
let harmonic = fourier101[1]
let ref_taps[1] = harmonic[1]
let difference = v(vdet_ref1) - v(vrep_ref1)
meas tran reading_ref1 avg difference from=50n to=60n
let ref_readings[1] = reading_ref1
fourier 1e9 v(xref2.tap)
let harmonic = fourier111[1]
let ref_taps[2] = harmonic[1]
let difference = v(vdet_ref2) - v(vrep_ref2)
meas tran reading_ref2 avg difference from=50n to=60n
let ref_readings[2] = reading_ref2
fourier 1e9 v(xref3.tap)
let harmonic = fourier121[1]
let ref_taps[3] = harmonic[1]
let difference = v(vdet_ref3) - v(vrep_ref3)
meas tran reading_ref3 avg difference from=50n to=60n
let ref_readings[3] = reading_ref3
fourier 1e9 v(xref4.tap)
let harmonic = fourier131[1]
let ref_taps[4] = harmonic[1]
let difference = v(vdet_ref4) - v(vrep_ref4)
meas tran reading_ref4 avg difference from=50n to=60n
let ref_readings[4] = reading_ref4
fourier 1e9 v(xref5.tap)
let harmonic = fourier141[1]
let ref_taps[5] = harmonic[1]
let difference = v(vdet_ref5) - v(vrep_ref5)
meas tran reading_ref5 avg difference from=50n to=60n
let ref_readings[5] = reading_ref5
fourier 1e9 v(xref6.tap)
let harmonic = fourier151[1]
let ref_taps[6] = harmonic[1]
let difference = v(vdet_ref6) - v(vrep_ref6)
meas tran reading_ref6 avg difference from=50n to=60n
let ref_readings[6] = reading_ref6

* write both tables for the post script
setplot new
let duty = vector(8)
let duty[0] = 10
let duty[1] = 15
let duty[2] = 20
let duty[3] = 25
let duty[4] = 30
let duty[5] = 35
let duty[6] = 40
let duty[7] = 45
let rf1 = tran1.rf1s
let rf2 = tran1.rf2s
let rf3 = tran1.rf3s
let tap1 = tran1.tap1s
let tap2 = tran1.tap2s
let tap3 = tran1.tap3s
let reading = tran1.readings
setscale duty
wrdata detector_trap.txt duty rf1 rf2 rf3 tap1 tap2 tap3 reading
setplot new
let level = vector(7)
let tap = tran1.ref_taps
let reading = tran1.ref_readings
setscale level
wrdata detector_trap_sine.txt tap reading
.endc

.end
