Ranpulse power stage: driver and class E core over duty and at the driver's drop edge

* Every duty runs in its own copy, started from rest, with its own supplies so that each
* current is measured apart. XCdet is the detector's 0.4 pF input divider, which the core
* is tuned with. Widths are taken at half height, so pw is the width less one 30 ps edge.
.options method=gear reltol=1e-4

* duty 25%
Vpwm25 src25 0 pulse(0 {vdd} 0.2n 30p 30p 220p 1n)
Rpwm25 src25 pwm25 300
Vdd25 vdd25 0 {vdd}
Vdrain25 vdrain25 0 {vdrain}
Xdrv25 pwm25 gate25 vdd25 0 driver
Xpa25 gate25 vdrain25 rf25 0 pa_core
XCdet25 rf25 0 cap_cmim w=16.3u l=16.3u
Rload25 rf25 0 50

* duty 30%
Vpwm30 src30 0 pulse(0 {vdd} 0.2n 30p 30p 270p 1n)
Rpwm30 src30 pwm30 300
Vdd30 vdd30 0 {vdd}
Vdrain30 vdrain30 0 {vdrain}
Xdrv30 pwm30 gate30 vdd30 0 driver
Xpa30 gate30 vdrain30 rf30 0 pa_core
XCdet30 rf30 0 cap_cmim w=16.3u l=16.3u
Rload30 rf30 0 50

* duty 35%
Vpwm35 src35 0 pulse(0 {vdd} 0.2n 30p 30p 320p 1n)
Rpwm35 src35 pwm35 300
Vdd35 vdd35 0 {vdd}
Vdrain35 vdrain35 0 {vdrain}
Xdrv35 pwm35 gate35 vdd35 0 driver
Xpa35 gate35 vdrain35 rf35 0 pa_core
XCdet35 rf35 0 cap_cmim w=16.3u l=16.3u
Rload35 rf35 0 50

* duty 40%
Vpwm40 src40 0 pulse(0 {vdd} 0.2n 30p 30p 370p 1n)
Rpwm40 src40 pwm40 300
Vdd40 vdd40 0 {vdd}
Vdrain40 vdrain40 0 {vdrain}
Xdrv40 pwm40 gate40 vdd40 0 driver
Xpa40 gate40 vdrain40 rf40 0 pa_core
XCdet40 rf40 0 cap_cmim w=16.3u l=16.3u
Rload40 rf40 0 50

* duty 45%
Vpwm45 src45 0 pulse(0 {vdd} 0.2n 30p 30p 420p 1n)
Rpwm45 src45 pwm45 300
Vdd45 vdd45 0 {vdd}
Vdrain45 vdrain45 0 {vdrain}
Xdrv45 pwm45 gate45 vdd45 0 driver
Xpa45 gate45 vdrain45 rf45 0 pa_core
XCdet45 rf45 0 cap_cmim w=16.3u l=16.3u
Rload45 rf45 0 50

* duty 48%
Vpwm48 src48 0 pulse(0 {vdd} 0.2n 30p 30p 450p 1n)
Rpwm48 src48 pwm48 300
Vdd48 vdd48 0 {vdd}
Vdrain48 vdrain48 0 {vdrain}
Xdrv48 pwm48 gate48 vdd48 0 driver
Xpa48 gate48 vdrain48 rf48 0 pa_core
XCdet48 rf48 0 cap_cmim w=16.3u l=16.3u
Rload48 rf48 0 50

.save v(rf25) v(xpa25.drain) i(Vdrain25) v(gate25) v(xpa25.series) i(Vdd25) v(vdrain25) v(vdd25)
+ v(rf30) v(xpa30.drain) i(Vdrain30) v(gate30) v(xpa30.series) i(Vdd30) v(vdrain30) v(vdd30)
+ v(rf35) v(xpa35.drain) i(Vdrain35) v(gate35) v(xpa35.series) i(Vdd35) v(vdrain35) v(vdd35)
+ v(rf40) v(xpa40.drain) i(Vdrain40) v(gate40) v(xpa40.series) i(Vdd40) v(vdrain40) v(vdd40)
+ v(rf45) v(xpa45.drain) i(Vdrain45) v(gate45) v(xpa45.series) i(Vdd45) v(vdrain45) v(vdd45)
+ v(rf48) v(xpa48.drain) i(Vdrain48) v(gate48) v(xpa48.series) i(Vdd48) v(vdrain48) v(vdd48)

.control
* run every duty at the corner's own vdrain
tran 2p 20n 0 4p
wrdata pa_d25.txt v(rf25) v(xpa25.drain) i(Vdrain25) v(gate25) v(xpa25.series) i(Vdd25) v(vdrain25) v(vdd25)
wrdata pa_d30.txt v(rf30) v(xpa30.drain) i(Vdrain30) v(gate30) v(xpa30.series) i(Vdd30) v(vdrain30) v(vdd30)
wrdata pa_d35.txt v(rf35) v(xpa35.drain) i(Vdrain35) v(gate35) v(xpa35.series) i(Vdd35) v(vdrain35) v(vdd35)
wrdata pa_d40.txt v(rf40) v(xpa40.drain) i(Vdrain40) v(gate40) v(xpa40.series) i(Vdd40) v(vdrain40) v(vdd40)
wrdata pa_d45.txt v(rf45) v(xpa45.drain) i(Vdrain45) v(gate45) v(xpa45.series) i(Vdd45) v(vdrain45) v(vdd45)
wrdata pa_d48.txt v(rf48) v(xpa48.drain) i(Vdrain48) v(gate48) v(xpa48.series) i(Vdd48) v(vdrain48) v(vdd48)

* Rerun the same copies at narrow drives around the drop edge, six at a time, with vdrain
* at the top of its range, where the output floor is highest. Separate runs of six keep the
* common time step from following the edges of every copy at once. The supply is kept in a
* shell variable, because vectors belong to the plot of the run that made them.
let supply = @vdd25[dc]
set supplyvalue = $&supply
alter @vdrain25[dc] = 0.9
alter @vdrain30[dc] = 0.9
alter @vdrain35[dc] = 0.9
alter @vdrain40[dc] = 0.9
alter @vdrain45[dc] = 0.9
alter @vdrain48[dc] = 0.9

* run drives of 35 to 60 ps
alter @vpwm25[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 5p 1n ]
alter @vpwm30[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 10p 1n ]
alter @vpwm35[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 15p 1n ]
alter @vpwm40[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 20p 1n ]
alter @vpwm45[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 25p 1n ]
alter @vpwm48[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 30p 1n ]
tran 2p 15n 0 4p
wrdata pa_w35.txt v(rf25) v(gate25) v(vdd25)
wrdata pa_w40.txt v(rf30) v(gate30) v(vdd30)
wrdata pa_w45.txt v(rf35) v(gate35) v(vdd35)
wrdata pa_w50.txt v(rf40) v(gate40) v(vdd40)
wrdata pa_w55.txt v(rf45) v(gate45) v(vdd45)
wrdata pa_w60.txt v(rf48) v(gate48) v(vdd48)

* run drives of 65 to 90 ps
alter @vpwm25[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 35p 1n ]
alter @vpwm30[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 40p 1n ]
alter @vpwm35[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 45p 1n ]
alter @vpwm40[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 50p 1n ]
alter @vpwm45[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 55p 1n ]
alter @vpwm48[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 60p 1n ]
tran 2p 15n 0 4p
wrdata pa_w65.txt v(rf25) v(gate25) v(vdd25)
wrdata pa_w70.txt v(rf30) v(gate30) v(vdd30)
wrdata pa_w75.txt v(rf35) v(gate35) v(vdd35)
wrdata pa_w80.txt v(rf40) v(gate40) v(vdd40)
wrdata pa_w85.txt v(rf45) v(gate45) v(vdd45)
wrdata pa_w90.txt v(rf48) v(gate48) v(vdd48)

* run drives of 95 to 120 ps
alter @vpwm25[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 65p 1n ]
alter @vpwm30[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 70p 1n ]
alter @vpwm35[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 75p 1n ]
alter @vpwm40[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 80p 1n ]
alter @vpwm45[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 85p 1n ]
alter @vpwm48[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 90p 1n ]
tran 2p 15n 0 4p
wrdata pa_w95.txt v(rf25) v(gate25) v(vdd25)
wrdata pa_w100.txt v(rf30) v(gate30) v(vdd30)
wrdata pa_w105.txt v(rf35) v(gate35) v(vdd35)
wrdata pa_w110.txt v(rf40) v(gate40) v(vdd40)
wrdata pa_w115.txt v(rf45) v(gate45) v(vdd45)
wrdata pa_w120.txt v(rf48) v(gate48) v(vdd48)

* run drives of 125 to 150 ps
alter @vpwm25[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 95p 1n ]
alter @vpwm30[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 100p 1n ]
alter @vpwm35[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 105p 1n ]
alter @vpwm40[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 110p 1n ]
alter @vpwm45[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 115p 1n ]
alter @vpwm48[pulse] = [ 0 $supplyvalue 0.2n 30p 30p 120p 1n ]
tran 2p 15n 0 4p
wrdata pa_w125.txt v(rf25) v(gate25) v(vdd25)
wrdata pa_w130.txt v(rf30) v(gate30) v(vdd30)
wrdata pa_w135.txt v(rf35) v(gate35) v(vdd35)
wrdata pa_w140.txt v(rf40) v(gate40) v(vdd40)
wrdata pa_w145.txt v(rf45) v(gate45) v(vdd45)
wrdata pa_w150.txt v(rf48) v(gate48) v(vdd48)

rusage > pa_cpu.txt
.endc

.end
