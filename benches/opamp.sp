Integrator op-amp loop gain on the bias block

* Each copy takes its current from a bias block of its own, as the top level does, because the
* reference's current moves with the corner and the supply. The other outputs of each bias block
* sink from its supply.

* bias each copy
Vddbias vddbias 0 {vdd}
Xbiasf ibiasf vddbias vddbias vddbias vbiasf vddbias vddbias 0 bias
Xbiass ibiass vddbias vddbias vddbias vbiass vddbias vddbias 0 bias
Xbiasr ibiasr vddbias vddbias vddbias vbiasr vddbias vddbias 0 bias

.include benches/opamp_loop.spice

.end
