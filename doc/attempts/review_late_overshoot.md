# review_late_overshoot

The row asks that, after the drain supply returns to 95 % with `en` high at full command, the
output never rises more than 1 dB above the full-command level taken before the supply went away
(`late_vdrain`, tt and ss_cold).

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | No top clamp (first cut). `vint` winds up to the 1.2 V rail while the supply is absent. | 2.2 dB high 500 ns after the supply, `vint` still at 1.07 V | `late_vdrain` at tt in the clean-clone CI of the first cut, whose bench compared with its own final level |
| 2 | `vint_clamp` with a 70 kohm `XRshift`, which holds `vint` 0.39 V above `vrep` at tt. | 2.18 dB above the reference; within 1 dB 135 ns after the supply | `signoff sim signoff/ranpulse.toml late_vdrain --corner tt` on the PTAT line |
| 3 | `XRshift` raised to 79 kohm and the clamp's mirrors moved to moderate inversion, to keep the clamp off in every `offset` sample. | 2.23 dB; within 1 dB after 155 ns | the same command |
| 4 | `drain_sense`: the integrator is held in reset while `vdrain` is under about 0.4 V, so the loop keys on from below when the supply returns. | 0.43 dB at tt, met, recovery 101 ns (before the latch pair's faster clear); 0.38 dB at ss_cold, met, recovery 94 ns (with it); after the icomp reference, 0.45 dB and 100 ns at tt (clean-clone CI) and 0.39 dB and 93 ns at ss_cold | `signoff sim signoff/ranpulse.toml late_vdrain --corner tt`, then `--corner ss_cold` |

## Analysis

A clamp can only sit above the top of the PWM range, or it would cut the range. While the supply
is absent the loop sees no output and drives `vint` to the clamp, so the PWM generator gives its
longest duty when the supply returns. The 50 ns supply ramp is faster than the loop, and the
longest duty is more than 1 dB above the full-command level whenever the range keeps the top
margin that review_top_margin asks for (10 % of a period). The overshoot therefore cannot be met
by the clamp's threshold. The fix that remains is to hold the loop in reset while the drain supply
is absent, with a drain-present flag beside the carrier-present one, so that the loop keys on
from below when the supply returns. Attempt 4 builds it. Attempts 2 and 3 ran on the first cut's
PTAT line, and the carrier-referenced line moves the top of the range, so `XRshift` must also be
set again on it (`clamp_sweep`).
