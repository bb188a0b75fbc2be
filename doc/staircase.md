# Closed-loop command staircase

`make staircase` keys the whole loop on at full command in fast mode and lowers the command by
3 dB every 300 ns down to -18 dB, at tt and ss_hot (`benches/staircase.sp`). For each level it
prints the error of the output against the command (`error_db_NNdb`), whether the level settled
within 0.05 dB over its last 50 ns (`settled_NNdb`, a level that never settles is the loop
hunting) and `vint`, and it prints as `linear_range_db` the depth down to which every level
settled within 1 dB of the command.

## Run of revision b849453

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
