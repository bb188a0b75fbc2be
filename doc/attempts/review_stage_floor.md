# review_stage_floor

The row asks that the smallest whole gate pulse leave the output at least 14 dB under the 9 dBm
full-command level, with `vdrain` at 0.9 V (`pa_sweep.floor_below_full_db`, every corner). It is
met at tt, ss_hot and ss_cold and missed at ff_cold.

| Attempt | What changed | Figure at ff_cold | Run |
|---|---|---|---|
| 1 | Driver of eight skewed stages (taper 1.7 to 3) instead of six, so that narrower pulses reach the gate whole. About forty sizings of six to ten stages were scanned. | The drop edge moved to 50 ps of pwm at ff_cold, but every lower drop edge came with a longer stretch; the floor stayed near 11 dB with the first cut's network. | Exploratory driver and core runs, pwm widths in 5 ps steps, at ss_cold and ff_cold |
| 2 | Network retuned against ideal gate pulses at the four corners: 3.5 nH choke, C2 62 um square (about 5.8 pF), shunt arm 58 um square, switch kept at 8 mm. | 13.0 dB (tt 14.6, ss_hot 14.8, ss_cold 14.9) | `signoff sim signoff/ranpulse.toml pa_sweep --corner ff_cold` |
| 3 | Larger C2 and shunt arm, longer series coil, and switches of 7.2 mm and 8.8 to 9.6 mm. | Every change that lowered the ff_cold floor cost about 1.5 points of drain efficiency per dB at ss_hot, and the other switch widths made the ff_cold floor worse, because C1 is part of the tuning there. No point met both 14 dB at ff_cold and 38 % at ss_hot. | Exploratory network scans at the four corners |

Alternate pulses dropped below the floor were simulated as a second way down. With the smallest
whole pulse in every other period, the 1 GHz output fell by only 1.7 dB at tt and 2.0 dB at
ff_cold (15.0 dB under 9 dBm at ff_cold), because the drain rings for more than one period after
each turn-on. The 500 MHz subharmonic came out at -11 to -12 dBc. It is not built, because it
changes the PWM generator and the model and gives no 16 dB for the stretch range.
