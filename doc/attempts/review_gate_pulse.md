# review_gate_pulse

The row asks that the driver carry whole gate pulses of 9 % of a period or less at the slow corners
(`pa_sweep.min_gate_pulse_pct`, ss_hot and ss_cold). The smallest whole gate pulse is 19.2 %
(ss_hot) and 19.9 % (ss_cold); it is 12.2 % at tt and 9.4 % at ff_cold.

| Attempt | What changed | Figure at ss_cold | Run |
|---|---|---|---|
| 1 | First cut's six-stage chain, stages 3 to 5 skewed toward the edge that starts a gate pulse. | 186 ps, about 19 % | pwm widths in 5 ps steps into driver and core, ss_cold |
| 2 | Eight stages, taper 1.7 to 3, every stage skewed; about forty sizings of six to ten stages, tapers of 1.9 to 2.6, skews of 0.7 to 6. | 12 % to 50 %; a lower drop edge always came with a longer stretch. The committed chain gives 19.9 %. | `signoff sim signoff/ranpulse.toml pa_sweep --corner ss_cold`, and exploratory chain scans |
| 3 | Output stage alone driven by an ideal 20 ps edge, to find what the chain must deliver. | An 80 ps input pulse is needed for a whole 72 ps gate pulse at 1.08 V and -40 C, which no inverter chain before it delivered cleanly. | Exploratory run of the output stage and core at ss_cold |

The switch gate (about 12.9 pF with its Miller charge) must be charged and discharged within the
pulse, and at 1.08 V and -40 C the chain's own delay spread stretches every pulse that it passes
whole. The network was retuned instead (see `review_stage_floor.md`), so that the output at this
pulse still lies 14.9 dB under full command at ss_cold.
