Command to vint transfer, loop open

.include cells/detector.spice

* The command path must reach vint only through the integrator, with no zero. The 1 kH bench
* coil closes the integrator for DC alone (it is open above 1 MHz), the detector sits at rest,
* and the slope of vint over vcmd between 1 and 10 MHz is printed.

Vdd vdd 0 {vdd}
Vcmd vcmd 0 dc 0.3 ac 1
Xbias ibias_int ibias_cmd ifloor iref_comp vbias vdd vdd 0 bias
Xcomp iref_comp sum vdd 0 icomp
Vfloor vdd ifloor 0
Xdet rfout vbias vbias vdet vrep vdd 0 detector
Rrf rfout 0 50
Xcmd vcmd sum ibias_cmd vdd 0 cmd_in
Xint vdet vrep sum vint vint run mode ibias_int vdd 0 integrator
Vrun run 0 {vdd}
Vmode mode 0 {vdd}
Ldc vint sum 1k
Cwire_vint vint 0 100f

.control
ac dec 20 100k 1g
meas ac g1 find vdb(vint) at=1e6
meas ac g10 find vdb(vint) at=1e7
meas ac g100 find vdb(vint) at=1e8
meas ac p10 find vp(vint) at=1e7
let slope = g10 - g1
let excess = g100 - (g1 - 40)
let phase = 180 / pi * p10
echo "slope_db_dec = $&slope"
echo "excess_100mhz_db = $&excess"
echo "phase_10mhz_deg = $&phase"
.endc

.end
