# review_no_runts

The row asks that no pwm width reach the switch gate at part height (`pa_sweep.runt_count`, every
corner). One drive in the 5 ps staircase does at ss_hot, ss_cold and ff_cold.

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | First cut: stages 3 to 5 skewed toward the edge that starts a gate pulse. | A band of about 10 ps of pwm width (97 to 106 ps at tt) at part height. | `pa_sweep` drive widths, tt |
| 2 | Eight skewed stages. | The band narrowed to about 3 ps (108 to 110 ps at ss_cold, 50 to 52 ps at ff_cold); one drive of the 5 ps staircase falls in it at three corners. | `signoff sim signoff/ranpulse.toml pa_sweep` at the four corners, and 2 ps steps in exploratory runs |
| 3 | A weak inverter from n3 back to n2, for hysteresis. | The band narrowed only to about 2 ps at ss_cold, and the drop edge moved up by 3 to 13 ps. Left out. | Exploratory runs at ss_cold |

A runt costs the loop little, since the loop sees the output and not the gate, but a pulse that
lands in the band gives a gate swing that the switch only partly follows. A minimum pulse width
enforced before the chain, in the PWM generator, is the remaining fix.
