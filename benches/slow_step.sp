Ranpulse slow-mode step from -8 to -2 dB of full command

.include cells/ranpulse.spice

* shunt every node to ground through 100 Gohm: at -40 C the stopped line reference's servo tail
* and the stacked gates are held by leakage alone, and the operating point failed at ss_cold
.option rshunt=1e11

* supplies, each apart so that its power can be read, through a package-like resistance and
* decoupling; the driver's crowbar edges stall the solver on an ideal source
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Cdd vdd 0 20p
Vdrv vdrv_src 0 {vdd}
Rdrv vdrv_src vdd_drv 0.1
Cdrv vdd_drv 0 50p
Vdrain vdrain_src 0 {vdrain}
Rdrain vdrain_src vdrain 0.1
Cdrain vdrain 0 50p

* carrier from a CMOS divider: 30 ps edges, 48 % high, 100 ohm source
Vclk clk_src 0 pulse(0 {vdd} 0 30p 30p 450p 1n)
Rclk clk_src clk_rf 100

* key on at full command, settle at -8 dB, then step to -2 dB at 1500 ns, 1 ns edges through 1 kohm
Vcmd cmd_src 0 pwl(0 0.6 700n 0.6 701n 0.23886 1500n 0.23886 1501n 0.47664)
Rcmd cmd_src vcmd 1k
Ven en_src 0 pwl(0 0 20n 0 20.03n {vdd})
Ren en_src en 100
Vmode mode_src 0 0
Rmode mode_src mode 100

Xdut vdd vdd_drv vdrain 0 clk_rf vcmd mode en rfout vint ranpulse
Rload rfout 0 50

.control
save v(rfout) v(vint) v(xdut.xpa.drain) v(xdut.pwm) v(vdd) v(vdd_drv) v(vdrain) vdd#branch vdrv#branch vdrain#branch
tran 20p 2300n
wrdata slow_step.txt v(rfout) v(vint) v(xdut.xpa.drain) v(xdut.pwm) v(vdd) v(vdd_drv) v(vdrain) vdd#branch vdrv#branch vdrain#branch
.endc

.end
