Integrator op-amp loop gain on an ideal bias current

* The drawn block's own configuration holds no bias block, so each copy takes the nominal 10 uA.

* bias each copy
Ibiasf ibiasf 0 10u
Ibiass ibiass 0 10u
Ibiasr ibiasr 0 10u

.include benches/opamp_loop.spice

.end
