# review_slope

The row asks that the mean slope of duty against `vint` from 15 to 35 % duty lie between 119 and
199 %/V at every corner (`pwm_sweep.slope_pct_per_v`, mean of the 48 % and 52 % carriers).

## Cause

Two things made the cold corners steeper, and both were measured before any change.

The NMOS mirror that carried the steal pair's `vint` side onto the line did not copy at its
9 to 8 ratio. Its diode sat at 0.25 to 0.37 V and its output at 0.4 to 0.9 V, and with 1 um
fingers that drain-voltage difference gave these gains (DC deck of the mirror alone, output at
0.5 V):

| Input current | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0.5 uA | 1.87 | 1.71 | 1.49 | 2.05 |
| 2 uA | 1.58 | 1.42 | 1.30 | 1.76 |
| 5 uA | 1.37 | 1.23 | 1.16 | 1.54 |

The gain was highest at ff_cold, and it grew as the steal side turned off, so the line current
fell faster in the middle of the range than the pair alone would make it. The mirror also lagged
the 4 ns staircase by tens of nanoseconds near cut-off.

The delayed line is also slower per unit of reference current at -40 C. With ideal bias currents
of 7 and 12 uA, the current-dependent part of the twelve-stage line's delay (delay times current)
was 4.17, 3.55, 4.26 and 5.27 ns uA at tt, ss_hot, ss_cold and ff_cold. The reference gave 5.10,
4.44, 4.46 and 5.40 uA per unit with an ideal 5 uA floor current. The delay per unit is then 1.19
times its tt value at both cold corners and 0.98 times at ss_hot. This part is not mended.

## Attempts

The scratch runs below are copies of the `pwm_sweep` deck with the 48 % generator only and
zero-volt probes in the line, steal and reference branches, run as `ngspice -b run.sp` with
each corner's model header. Their slope is that of the 48 % carrier alone, which reads 3 to 14
%/V above the row's mean of both carriers.

| Attempt | What changed | Slope tt / ss_hot / ss_cold / ff_cold (%/V) | Run |
|---|---|---|---|
| 0 | None, the design as it stands | 142.3 / not run / 225.4 / 222.4 (48 % carrier). The last clean-clone CI gave 139.6 / 131.6 / 211.3 / 219.4 | Scratch deck, `ngspice -b run.sp` |
| 1 | Steal mirror removed. The `vint` side of the pair feeds the line diode directly, `vrep`'s side feeds a copy of that diode, and the tails are 1.5 units | 152.9 / 154.3 / 179.5 / 202.0 (48 % carrier). The duty fell by 14.7 % at the top at ss_cold, where the longest excess delay reached 527 ps | Scratch deck, `ngspice -b run.sp` |
| 2 | Attempt 1 with `XRD` 13 um long (19.4 kohm) and a 0.02 unit floor trim (`XMF2`) | 145.5 / 147.1 / 170.7 / 193.1 (48 % carrier). Row: 143.1 / 142.7 / 165.2 / 191.5 | Scratch deck, then `signoff sim signoff/ranpulse.toml pwm_sweep --corner CORNER` for each corner |
| 3 | Attempt 2 with the direct trim `XMD2` 3 um wide and the floor trim 1 um by 5 um, to move the onsets down from 100 mV | 140.4 / 141.8 / 161.9 / 185.6 (48 % carrier). The onset at ff_cold fell to 50 mV with 5 % duty at the reset level, and the duty fell by 2.2 % at the top at ss_cold | Scratch deck, `ngspice -b run.sp` |
| 4 | Attempt 2 with the arm flip-flop clocked by the carrier's falling edge, because attempt 2 let one pulse through at enable in `en_phase` at ss_cold (0.98 %) | Row: 143.2 / 142.9 / 165.6 / 190.9 | `signoff sim signoff/ranpulse.toml pwm_sweep --corner CORNER` for each corner |

Attempt 4 is not in the design yet. Its onset at ss_hot misses by one step, and its closed-loop
runs (below) slow the fast step at tt. Attempt 3 was not kept. With attempt 4 every other
`pwm_sweep` row is met at every corner except the onset at ss_hot. There the 52 % carrier reads
0.31 % duty at 100 mV, under the 0.5 % that counts as a first pulse, so its onset is 110 mV
against the 100 mV limit (2.65 % and 100 mV with attempt 2). `en_phase` reads 0 % at ss_cold and
ff_cold (`signoff sim signoff/ranpulse.toml en_phase --corner CORNER`).

## Closed loop with attempt 4

Attempt 4 was put into a scratch copy of revision ba7a4ee and run through the closed-loop benches
(`signoff sim signoff/ranpulse.toml BENCH --corner CORNER`, one corner a run).

| Figure (limit) | Design as it stands (CI of revision 6f01837) | Attempt 4 |
|---|---|---|
| Key-on and restart overshoot at ff_cold (at most 10 %) | 18.9 %, 18.6 % | 6.2 %, 6.1 % |
| Fast step at ff_cold: ratio error, settling | 0.14 dB, 205 ns | 0.21 dB, 155 ns |
| Fast step at tt: ratio error, settling | 0.41 dB, 214 ns | no value, the -8 dB level still falls 0.23 dB in 50 ns |
| Fast step at ss_cold | 0.26 dB, 238 ns | no value, -0.26 dB in 50 ns |
| Fast step at ss_hot | no value, -0.52 dB in 50 ns | no value, -0.62 dB in 50 ns |
| Key-on at full command, tt and ff_cold (at most 250 ns) | 112 ns, 127 ns | 148 ns, 97 ns |
| Output power at full command, tt and ff_cold | 10.20 dBm, 10.30 dBm | 10.20 dBm, 10.31 dBm |

The flatter curve removes the ring at ff_cold, but the loop at the lower levels is now slower at
tt and at the slow corners, because the mirror's gain, which grew as the steal side turned off,
had also raised the slope near the bottom of the range where the -8 dB level sits. The attempt
asks for more loop gain as a whole, for example a smaller fast bank, now that the ring at ff_cold
leaves room for it.

