# fast_settling

The row asks that the envelope settle within 2 % at most 250 ns after a fast-mode command step
from -8 to -2 dB of full command, at every corner (`step`). The post also asks that the -8 dB
level before the step and the final level each agree within 0.05 dB with the 50 ns before them.

| Attempt | What changed | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|---|
| 1 | The PWM line's unit current referenced to the carrier period (`pwm_ref`), where the first cut's PTAT line saturated at ss_hot | 210 ns | -8 dB level still falling 0.52 dB in 50 ns | no operating point | 200 ns | clean-clone CI of revision 1d97a3a |
| 2 | A scratch copy of `pwm_gen` without its steal mirror, whose duty curve is flatter at the cold corners (`doc/attempts/review_slope.md`, attempt 4) | -8 dB level still falling 0.23 dB in 50 ns | -0.62 dB in 50 ns | -0.26 dB in 50 ns | 155 ns | `signoff sim signoff/ranpulse.toml step --corner CORNER` on a scratch copy of revision ba7a4ee |
| 3 | Attempt 2 with the fast bank 0.7 times the area (`XCfast` 21.6 um square, schematic and extracted netlist) | 199 ns, ratio error 0.38 dB | -0.21 dB in 50 ns | +0.32 dB in 50 ns | 185 ns, overshoot 10.4 % | The same on that copy |

The first cut read 205, 291, 316 and 172 ns at tt, ss_hot, ss_cold and ff_cold, with no output
before the step at ss_hot. Two later changes moved the figures without aiming at this row: five
`icomp` output units instead of four (design notes, compensation current reference) and the
100 Gohm node shunt of the closed-loop decks. With both, `step` reads 210, 239 and 203 ns at tt,
ss_cold and ff_cold, and at ss_hot the -8 dB level still falls 0.53 dB in the 50 ns before the
step, so the post gives no value. Read from the same waveform, the envelope at ss_hot enters
2 % of its final level 250.1 ns after the step (`signoff sim signoff/ranpulse.toml step --corner
CORNER`, one corner a run).

## Analysis

At ss_hot the loop is overdamped. After the command falls from full to -8 dB the output
approaches its level with a tail of 40 to 90 ns, and after the step to -2 dB it rises without
overshoot, where tt overshoots 3.2 % and settles in 210 ns. The small-signal gains read from the
two waveforms between -8 and -2 dB are close: 182 against 212 %/V of duty per volt of `vint` and
0.035 against 0.039 V of output per percent of duty at ss_hot and tt. The rppd input resistor and
the cap_cmim bank both sit at their worst case at ss_hot, which makes the integrator's time
constant about 20 % longer. With the detector's slope and the tap ratio, the loop gain at ss_hot
is estimated at about 0.6 times that at tt. That alone would leave a loop near critical damping, faster than the tail seen, so a slower
pole outside the integrator takes part as well. It has not been located yet. Raising the gain at
ss_hot alone needs a loop gain that does not follow the passive corner, for example an input
resistor or a bank whose ratio is set by capacitors only, because a smaller fast bank raises the
gain at ff_cold too, where key-on already overshoots 18 %.

Attempts 2 and 3 show the trade. The copy without the steal mirror removes the ring at ff_cold
but slows the lower levels everywhere else, and the smaller fast bank speeds tt and ss_hot again
but brings the ring back: with it `events` at ff_cold overshoots 16.3 % at key-on, against 6.2 %
without it. The op-amp keeps its margins with the smaller bank (85.9 and 72.5 degrees at tt,
83.7 and 68.0 at ff_cold, `opamp`). No single loop gain serves the four corners while the
duty curve and the integrator's RC move as they do, so the row waits for a loop gain that holds
over the corners.

