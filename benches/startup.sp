Bias reference start-up after supply ramps of 1 us and 100 us

* Two copies, each with its own ramp. Each reads its own ibias_int output through Vsense into the
* integrator's diode load, and its own icomp output through Vsum. The post script judges settling
* from 95 % of the final supply.

Vfast vdd_fast 0 pwl(0 0 1u {vdd})
Xfast ib_fast ic_fast if_fast icomp_fast vb_fast vdd_fast vdd_fast 0 bias
Vsense_fast sense_fast ib_fast 0
XMint_fast sense_fast sense_fast vdd_fast vdd_fast sg13_lv_pmos w=9u l=0.5u ng=2
XMcmd_fast ic_fast ic_fast vdd_fast vdd_fast sg13_lv_pmos w=10u l=1u ng=2
XMflr_fast if_fast if_fast vdd_fast vdd_fast sg13_lv_pmos w=8u l=1u ng=2
Xcomp_fast icomp_fast comp_fast vdd_fast 0 icomp
Vsum_fast comp_fast 0 0.3

Vslow vdd_slow 0 pwl(0 0 100u {vdd})
Xslow ib_slow ic_slow if_slow icomp_slow vb_slow vdd_slow vdd_slow 0 bias
Vsense_slow sense_slow ib_slow 0
XMint_slow sense_slow sense_slow vdd_slow vdd_slow sg13_lv_pmos w=9u l=0.5u ng=2
XMcmd_slow ic_slow ic_slow vdd_slow vdd_slow sg13_lv_pmos w=10u l=1u ng=2
XMflr_slow if_slow if_slow vdd_slow vdd_slow sg13_lv_pmos w=8u l=1u ng=2
Xcomp_slow icomp_slow comp_slow vdd_slow 0 icomp
Vsum_slow comp_slow 0 0.3

.control
save v(vdd_fast) vsense_fast#branch vsum_fast#branch v(vdd_slow) vsense_slow#branch vsum_slow#branch
tran 10n 120u
wrdata startup.txt v(vdd_fast) vsense_fast#branch vsum_fast#branch v(vdd_slow) vsense_slow#branch vsum_slow#branch
.endc

.end
