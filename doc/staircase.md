# Closed-loop command staircase

`make staircase` keys the whole loop on at full command in fast mode and lowers the command by
3 dB every 300 ns down to -18 dB, at tt and ss_hot (`benches/staircase.sp`). For each level it
prints the error of the output against the command (`error_db_NNdb`), whether the level settled
within 0.05 dB over its last 50 ns (`settled_NNdb`, a level that never settles is the loop
hunting) and `vint`, and it prints as `linear_range_db` the depth down to which every level
settled within 1 dB of the command.

The staircase has not been run on the committed design. The closed loop costs about 2.3 CPU
seconds per simulated nanosecond at tt (`full`, 450 ns, see `doc/run_times.md`), so the 2.25 us
staircase takes about 85 CPU minutes a corner, and it did not fit beside the CI run in the time
that this revision had.

Until it runs, the static range is known only from the block benches. `detector_transfer`
predicts it from the detector's reading against tap amplitude, the command and `icomp` currents
and the 100 kohm input resistor at each corner: 14.8 dB at tt, 14.2 dB at ss_hot, 18.5 dB at
ss_cold and 12.7 dB at ff_cold (`signoff sim signoff/ranpulse.toml detector_transfer --corner
CORNER`). This prediction leaves out the power stage's floor (`pa_sweep.floor_below_full_db`,
13.0 dB at ff_cold) and the integrator's finite gain.
