# Closed-loop command staircase

`make staircase` keys the whole loop on at full command in fast mode and lowers the command by
3 dB every 300 ns down to -18 dB, at tt and ss_hot (`benches/staircase.sp`). For each level it
prints the error of the output against the command (`error_db_NNdb`), whether the level settled
within 0.05 dB over its last 50 ns (`settled_NNdb`, a level that never settles is the loop
hunting) and `vint`, and it prints as `linear_range_db` the depth down to which every level
settled within 1 dB of the command.

## Run of revision 761a2e9

Both corners were run on revision 761a2e9 (the carrier-referenced PWM line, five `icomp` output
units, the detector pair and integrator from their extracted layouts, the schematic `icomp`),
one corner a command: `signoff sim signoff/ranpulse.toml staircase --corner tt` and the same with
`--corner ss_hot`, which took 70 and 58 minutes on one core each with the machine loaded. The table
gives each level's error against the command over the last 50 ns of the level and its change
against the 50 ns before, from the post's log.

| Command | tt error | tt change in 50 ns | ss_hot error | ss_hot change in 50 ns |
|---|---|---|---|---|
| 0 dB | 0 (10.20 dBm) | +0.005 dB | 0 (9.97 dBm) | -0.013 dB |
| -3 dB | +0.24 dB | +0.053 dB | +0.25 dB | -0.118 dB |
| -6 dB | +0.43 dB | +0.024 dB | +0.46 dB | -0.131 dB |
| -9 dB | +0.62 dB | -0.110 dB | +0.53 dB | -0.293 dB |
| -12 dB | +0.89 dB | -0.294 dB | +0.16 dB | -0.018 dB |
| -15 dB | -0.68 dB | bursts, +2.1 dB | -13.8 dB | bursts, -15.5 dB |
| -18 dB | no output | | -13.5 dB | bursts, +18.1 dB |

Both corners now regulate from full command down to -12 dB within 1 dB of the command, and the
ss_hot corner, which saturated at 5.7 dBm on the PTAT line, now reaches 9.97 dBm at full command.
Most levels are still moving by more than 0.05 dB after 300 ns, mostly downward, so the post
prints a linear range of 0 dB. At ss_hot that is the slow loop of `fast_settling`
(`doc/attempts/fast_settling.md`). At -15 dB both corners hunt between no pulse and bursts, which
is the stage floor (14.6 dB at tt and 14.8 dB at ss_hot in `pa_sweep`), so the range on
transistors ends between -12 and -15 dB. The static prediction from `detector_transfer` on the
same revision is 15.57 dB at tt and 14.39 dB at ss_hot.

## Run of revision b849453, first cut

Both corners were run on revision b849453 (the PTAT PWM line of the first cut, the extracted
detector pair and integrator), one corner a command:
`signoff sim signoff/ranpulse.toml staircase --corner tt --out build/long/staircase_tt`, and the
same with `--corner ss_hot`. Each took about 95 minutes on one core with the machine loaded.
The table gives each level's error against the command, taken over the last 50 ns of the level,
and its change against the 50 ns before. The ss_hot column was read from the same waveform with
the level functions of `ranpulse/post.py`, because the post stops when the full-command level has
not settled.

| Command | tt error | tt change in 50 ns | ss_hot error | ss_hot change in 50 ns |
|---|---|---|---|---|
| 0 dB | 0 (9.99 dBm) | 0.000 dB | 0 (5.65 dBm) | +0.102 dB |
| -3 dB | +0.21 dB | +0.075 dB | +3.08 dB | +0.009 dB |
| -6 dB | +0.39 dB | +0.040 dB | +6.09 dB | +0.005 dB |
| -9 dB | +0.47 dB | -0.074 dB | +9.01 dB | -0.040 dB |
| -12 dB | +0.14 dB | -0.114 dB | +9.61 dB | -1.10 dB |
| -15 dB | +0.94 dB | bursts, +19.9 dB | +3.05 dB | -1.0 dB |
| -18 dB | no output | | no output | |

At tt the static transfer stays within 0.5 dB of the command down to -12 dB, but only the 0 and
-6 dB levels are still within 0.05 dB over their last 50 ns, so the post prints a linear range of
0 dB. The other levels are still moving at 300 ns (0.07 to 0.11 dB in 50 ns), because the loop
gain falls with the detector's gain at low amplitude. At -15 dB the loop alternates between no
pulse and bursts, which is the stage floor of 14.6 dB at tt (`pa_sweep`), and at -18 dB there is
no output at all. This is the second review's case 3 on transistors.

At ss_hot the first cut's PTAT PWM line tops out at 5.7 dBm, so the loop stays saturated with
`vint` near 0.9 V down to -9 dB and the staircase measures nothing of the detector. The
carrier-referenced PWM unit (design review C1) must be in place before this corner means
anything.

`detector_transfer` predicts the static range from the block runs: 14.8 dB at tt, 14.2 dB at
ss_hot, 18.5 dB at ss_cold and 12.7 dB at ff_cold. The transistor run at tt agrees with it above
the stage floor, and the floor, not the detector, ends the range there.
