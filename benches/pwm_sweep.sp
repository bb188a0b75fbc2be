PWM generator duty against vint with 48 % and 52 % carriers

.include cells/detector.spice

* Each copy has its own bias block. vint rests 50 mV under the replica detector's output (the
* integrator's reset level) while the bias and the detector settle, then climbs in 4 ns steps
* from 60 ns: 10 mV steps to 140 mV above vrep, then 25 mV steps to 450 mV.

Vdd vdd 0 {vdd}
Vc48 c48_src 0 pulse(0 {vdd} 0 30p 30p 450p 1n)
Rc48 c48_src c48 100
Vc52 c52_src 0 pulse(0 {vdd} 0 30p 30p 490p 1n)
Rc52 c52_src c52 100
Ven en_src 0 pwl(0 0 2n 0 2.03n {vdd})
Ren en_src en 100

* references from the real bias blocks and detector
Xbias48 ib48 ic48 if48 icomp48 vbias vdd vdd 0 bias
Xbias52 ib52 ic52 if52 icomp52 vbias52 vdd vdd 0 bias
Xdet rfout vbias vbias vdet vrep vdd 0 detector
Rrf rfout 0 50
Vsink48 icomp48 0 0.3
Vsink52 icomp52 0 0.3

* vint above the reset level
Erep vint_rep 0 vrep 0 1
Vstep vint_src vint_rep pwl(
+ 0.00n -0.050 64.00n -0.050 64.10n 0.000 68.00n 0.000 68.10n 0.010 72.00n 0.010
+ 72.10n 0.020 76.00n 0.020 76.10n 0.030 80.00n 0.030 80.10n 0.040 84.00n 0.040
+ 84.10n 0.050 88.00n 0.050 88.10n 0.060 92.00n 0.060 92.10n 0.070 96.00n 0.070
+ 96.10n 0.080 100.00n 0.080 100.10n 0.090 104.00n 0.090 104.10n 0.100 108.00n 0.100
+ 108.10n 0.110 112.00n 0.110 112.10n 0.120 116.00n 0.120 116.10n 0.130 120.00n 0.130
+ 120.10n 0.140 124.00n 0.140 124.10n 0.150 128.00n 0.150 128.10n 0.175 132.00n 0.175
+ 132.10n 0.200 136.00n 0.200 136.10n 0.225 140.00n 0.225 140.10n 0.250 144.00n 0.250
+ 144.10n 0.275 148.00n 0.275 148.10n 0.300 152.00n 0.300 152.10n 0.325 156.00n 0.325
+ 156.10n 0.350 160.00n 0.350 160.10n 0.375 164.00n 0.375 164.10n 0.400 168.00n 0.400
+ 168.10n 0.425 172.00n 0.425 172.10n 0.450 176.00n 0.450)
Rvint vint_src vint 1k

* each output loaded like the driver's input
X48 c48 vint vrep en if48 pwm48 run48 vdd 0 pwm_gen
X52 c52 vint vrep en if52 pwm52 run52 vdd 0 pwm_gen
Cload48 pwm48 0 20f
Cload52 pwm52 0 20f

.control
save v(pwm48) v(pwm52) v(vint) v(vrep) v(vdd) v(run48) v(run52) v(x48.dir) v(x48.del) v(x48.xqd.y) v(x52.dir) v(x52.del) v(x52.xqd.y)
tran 20p 180n
rusage totalcputime
wrdata pwm_sweep.txt v(pwm48) v(pwm52) v(vint) v(vrep) v(vdd) v(run48) v(run52) v(x48.dir) v(x48.del) v(x48.xqd.y) v(x52.dir) v(x52.del) v(x52.xqd.y)
.endc

.end
