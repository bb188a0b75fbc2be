PWM generator enable at ten carrier phases with vint at rest

.include cells/detector.spice

* shunt every node to ground through 100 Gohm: at -40 C the stopped line reference's servo tail
* and the stacked gates are held by leakage alone, and the operating point failed at ss_cold
.option rshunt=1e11

* vint sits at the replica detector's output, the integrator's reset level, where the excess
* delay is below the latch pair's dead zone. en rises at ten phases 100 ps apart across one
* carrier period, after the line reference has flagged ready at every corner; copy 9 also starts
* with its direct latch set. Every copy must keep pwm low.

Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0 30p 30p 450p 1n)
Rclk clk_src clk 50
Xbias ibd icd ifd icompd vbias vdd vdd 0 bias
Vsinkd icompd 0 0.3
Vifd vdd ifd 0
Xdet rfout vbias vbias vdet vrep vdd 0 detector
Rrf rfout 0 50
Erest vrest_src 0 vrep 0 1
Rrest vrest_src vrest 1k

Ven0 en0_src 0 pwl(0 0 35.0n 0 35.03n {vdd})
Ren0 en0_src en0 100
Xbias0 ib0 ic0 if0 icomp0 vb0 vdd vdd 0 bias
Vsink0 icomp0 0 0.3
X0 clk vrest vrep en0 if0 pwm0 run0 vdd 0 pwm_gen
Cload0 pwm0 0 20f

Ven1 en1_src 0 pwl(0 0 35.1n 0 35.13n {vdd})
Ren1 en1_src en1 100
Xbias1 ib1 ic1 if1 icomp1 vb1 vdd vdd 0 bias
Vsink1 icomp1 0 0.3
X1 clk vrest vrep en1 if1 pwm1 run1 vdd 0 pwm_gen
Cload1 pwm1 0 20f

Ven2 en2_src 0 pwl(0 0 35.2n 0 35.23n {vdd})
Ren2 en2_src en2 100
Xbias2 ib2 ic2 if2 icomp2 vb2 vdd vdd 0 bias
Vsink2 icomp2 0 0.3
X2 clk vrest vrep en2 if2 pwm2 run2 vdd 0 pwm_gen
Cload2 pwm2 0 20f

Ven3 en3_src 0 pwl(0 0 35.3n 0 35.33n {vdd})
Ren3 en3_src en3 100
Xbias3 ib3 ic3 if3 icomp3 vb3 vdd vdd 0 bias
Vsink3 icomp3 0 0.3
X3 clk vrest vrep en3 if3 pwm3 run3 vdd 0 pwm_gen
Cload3 pwm3 0 20f

Ven4 en4_src 0 pwl(0 0 35.4n 0 35.43n {vdd})
Ren4 en4_src en4 100
Xbias4 ib4 ic4 if4 icomp4 vb4 vdd vdd 0 bias
Vsink4 icomp4 0 0.3
X4 clk vrest vrep en4 if4 pwm4 run4 vdd 0 pwm_gen
Cload4 pwm4 0 20f

Ven5 en5_src 0 pwl(0 0 35.5n 0 35.53n {vdd})
Ren5 en5_src en5 100
Xbias5 ib5 ic5 if5 icomp5 vb5 vdd vdd 0 bias
Vsink5 icomp5 0 0.3
X5 clk vrest vrep en5 if5 pwm5 run5 vdd 0 pwm_gen
Cload5 pwm5 0 20f

Ven6 en6_src 0 pwl(0 0 35.6n 0 35.63n {vdd})
Ren6 en6_src en6 100
Xbias6 ib6 ic6 if6 icomp6 vb6 vdd vdd 0 bias
Vsink6 icomp6 0 0.3
X6 clk vrest vrep en6 if6 pwm6 run6 vdd 0 pwm_gen
Cload6 pwm6 0 20f

Ven7 en7_src 0 pwl(0 0 35.7n 0 35.73n {vdd})
Ren7 en7_src en7 100
Xbias7 ib7 ic7 if7 icomp7 vb7 vdd vdd 0 bias
Vsink7 icomp7 0 0.3
X7 clk vrest vrep en7 if7 pwm7 run7 vdd 0 pwm_gen
Cload7 pwm7 0 20f

Ven8 en8_src 0 pwl(0 0 35.8n 0 35.83n {vdd})
Ren8 en8_src en8 100
Xbias8 ib8 ic8 if8 icomp8 vb8 vdd vdd 0 bias
Vsink8 icomp8 0 0.3
X8 clk vrest vrep en8 if8 pwm8 run8 vdd 0 pwm_gen
Cload8 pwm8 0 20f

Ven9 en9_src 0 pwl(0 0 35.9n 0 35.93n {vdd})
Ren9 en9_src en9 100
Xbias9 ib9 ic9 if9 icomp9 vb9 vdd vdd 0 bias
Vsink9 icomp9 0 0.3
X9 clk vrest vrep en9 if9 pwm9 run9 vdd 0 pwm_gen
Cload9 pwm9 0 20f

.ic v(x9.qd)={vdd}

.control
save v(pwm0) v(pwm1) v(pwm2) v(pwm3) v(pwm4) v(pwm5) v(pwm6) v(pwm7) v(pwm8) v(pwm9) v(vdd)
tran 20p 55n
wrdata en_phase.txt v(pwm0) v(pwm1) v(pwm2) v(pwm3) v(pwm4) v(pwm5) v(pwm6) v(pwm7) v(pwm8) v(pwm9) v(vdd)
.endc

.end
