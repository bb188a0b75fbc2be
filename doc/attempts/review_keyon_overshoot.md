# review_keyon_overshoot

The row asks that the envelope overshoot its final level by at most 10 % after `en` rises at full
command (`events`, tt and ff_cold in CI). `review_restart_overshoot` asks the same after the
carrier returns, and both miss at ff_cold for the same reason.

| Attempt | What changed | tt | ff_cold | Run |
|---|---|---|---|---|
| 1 | The PWM line's unit current referenced to the carrier period (`pwm_ref`) and the rhigh degeneration of the steal pair, which brought the slope at ss_cold from 316 to 211 %/V | 6.1 %, 6.2 % | 18.4 %, 18.0 % | clean-clone CI of revision 1d97a3a |
| 2 | Five `icomp` output units (for the step row) and the node shunt of the closed-loop decks, not aimed at this row | 6.4 %, 6.6 % | 18.9 %, 18.6 % | clean-clone CI of revision 6f01837 |
| 3 | A scratch copy of `pwm_gen` without its steal mirror (`doc/attempts/review_slope.md`, attempt 4), slope 191 %/V at ff_cold | not run | 6.2 %, 6.1 % | `signoff sim signoff/ranpulse.toml events --corner ff_cold` on that copy |
| 4 | Attempt 3 with the fast bank 0.7 times the area, for the fast step at tt and the slow corners (`doc/attempts/fast_settling.md`, attempt 3) | not run | 16.3 %, 15.9 % | The same on that copy |

Attempt 3 meets both rows at ff_cold, but it is not in the design, because the same copy leaves
the -8 dB level of the fast step unsettled at tt, ss_hot and ss_cold, and attempt 4, which
settles tt again, brings the overshoot back. The loop rings at ff_cold
because its gain there is the highest of the four corners: the duty curve is steepest (219 %/V
against 140 at tt) and the rppd input resistor and the cap_cmim bank both sit at their best case.
