# Run times

Every ngspice run uses one thread. The closed-loop benches carry the whole IP on transistors, and
device evaluation takes most of their time. Before key-on a closed-loop run costs about 1 CPU
second per simulated nanosecond at tt; once the stage switches it costs about 3, and a whole
`full` run (450 ns) about 2.3 (`full` cut to 100 and 250 ns, and `full` at 400 ns, tt, on the
schematics and on the extracted core, with up to eight runs on the eight cores). The extracted
detector pair and integrator add about 20 % (`full` cut to 60 ns, tt, extracted against
`--schematic`). The driver and power stage of this revision and the new tap network each changed
the cost by less than 7 % (`full` cut to 250 ns with the first cut's driver and stage, and with
the first cut's trap).

| Bench | Simulated time | Corners in CI | CPU per corner, tt |
|---|---|---|---|
| `full` | 450 ns | four | about 17 min (400 ns took 20 min on a loaded machine); 21.7 min at tt and 17.2 min at ss_hot with the line reference, both on a loaded machine |
| `step` | 950 ns | four | about 37 min (850 ns took 39 min on a loaded machine) |
| `slow_step` | 2.3 us | none, `make corners-long` | about 85 min, estimated |
| `events` | 1.8 us, 1 us of it without carrier | tt, ff_cold | about 40 min |
| `late_vdrain` | 950 ns, 110 ns of it without drain supply | tt, ss_cold | about 45 min wall with up to ten runs on the machine (tt, run by hand); the 1 us version took about 43 min in CI |
| `pwm_sweep` | 180 ns, two PWM generators | four | 6.8 min on a loaded machine, against 6.0 min for the first cut's generator; the line reference takes it from 221 to 277 MOS |
| `en_phase` | 55 ns, ten PWM generators | four | 12.3 min on a loaded machine (about 5 min at 40 ns with the first cut's generator) |
| `pa_sweep` | six duties and 24 narrow drives | four | 1.8 to 2.4 min |
| `detector_trap` | 60 ns, eight duties on the real stage | four | 10.5 min, against 14.0 min at 80 ns (see below); the default tolerance gives the same figures within 0.1 dB as `reltol=1e-4`, which took 34 to 49 min at 80 ns |
| `detector_transfer` | 120 ns, eight detectors | four | 1.3 min, against 4.7 min at 250 ns (see below) |
| `detector_pole`, `opamp`, `startup`, `cmd_ac`, `icomp_spread`, `offset` | | four, or tt with 30 samples | under 2.5 min each |

The whole `signoff run` therefore holds about 600 CPU minutes, three times the 200 that CI aims at,
and with `slow_step` in it the critical path would have come near 120 minutes on eight cores, because
`signoff` starts the runs of the specification's rows first and `slow_step` only after them. This
misses the 30 minute aim of the design review's row C8, and a two-core machine would pass CI's
limit. `events` runs at tt and ff_cold in CI; `slow_step`, the other
corners of the event benches, `restart` and the staircase are make targets. The CPU times of `full`, `step` and `events` above are from the clean-clone CI run of this revision, read off its process list; the per-corner times of the other benches were not collected.

## Clean-clone CI of revision bc44220

Minutes from the start of each run's deck to its last file, from the CI's run folders, with
about eight runs sharing the eight cores, so they are close to CPU minutes. The whole `.ci/run`
took about 100 minutes, and the specification check of `signoff/ranpulse.toml` 5891 s.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `step` | 46 | 35 | 40 | 53 |
| `events` | 41 | | | 45 |
| `late_vdrain` | 43 | | 31 (stopped by its post, reference not settled) | |
| `full` | 20 | 15 | 17 | 23 |
| `detector_trap` | 21 | 18 | 20 | 24 |
| `en_phase` | 13 | 11 | 4 (operating point failed) | 13 |
| `detector_transfer` | 8 | 8 | 8 | 9 |
| `pwm_sweep` | 7 | 6 | 7 | 8 |
| `pa_sweep` | 2 | 1 | 2 | 2 |
| `detector_pole`, `opamp`, `cmd_ac`, `startup` | 1 or less | 1 or less | 1 or less | 1 or less |

These add up to about 600 CPU minutes before the mismatch benches (`offset`, `icomp_spread`) and
the planted fault, against the 200 that design review row C8 asks for.


## Shorter block benches

Two block benches ran longer than their figures need. `detector_trap` now stops at 60 ns and
averages the readings from 50 to 60 ns, where it ran to 80 ns and read from 65 ns.
`detector_transfer` now stops at 120 ns and reads from 100 to 120 ns, where it ran to 250 ns and
read from 200 ns, and its maximum step is 10 ps instead of 5 ps. The harmonics at the tap and at
`rfout` have settled well before 50 ns. The peak ratio spread of `detector_trap` still creeps
down slowly at 80 ns, so the shorter run reads it up to 0.01 dB higher, which is on the safe side
of its row. In `detector_transfer` the number of time points is set by the maximum step, so
`reltol=1e-4` costs nothing against the default tolerance (133 s at 120 ns, tt, with the same
figures within 0.005 dB) and stays. `detector_trap` keeps its 5 ps step, because 10 ps saved only
6 % (594 s against 629 s at 60 ns, tt) and moved the third harmonic at the tap by 0.12 dB and
the trap rejection by 0.33 dB.

Each "present deck" run below is the bench's `run.sp` from `signoff sim` with `rusage
totalcputime` added at stops along the transient, run by hand with `ngspice -b` at one corner.
The CPU time at a stop is what a run that ends there costs, and the figures of a "cut" come from
the same waveform cut at the stop, with the same harmonics and averages as the new deck. The
runs named `signoff sim` are `signoff sim signoff/ranpulse.toml BENCH --corner CORNER` on the
shortened deck, and their times are wall times from the run folder. "New deck" runs are the
`run.sp` of such a run with the final deck and `rusage` added, run by hand. Four to seven
simulations shared the eight cores throughout.

| Bench | Corner | Run | Length, step | CPU (s) | Row figures |
|---|---|---|---|---|---|
| `detector_trap` | tt | present deck | 80 ns, 5 ps | 842 | 22.00 dB, -34.77 dBc, 0.096 dB |
| | tt | cut | 60 ns, 5 ps | 643 | 22.00 dB, -34.77 dBc, 0.105 dB |
| | tt | `signoff sim` | 60 ns, 5 ps | 629 | 21.99 dB, -34.77 dBc, 0.105 dB |
| | ff_cold | present deck | 80 ns, 5 ps | 975 | 19.57 dB, -33.14 dBc, 0.344 dB |
| | ff_cold | cut | 60 ns, 5 ps | 731 | 19.57 dB, -33.14 dBc, 0.348 dB |
| | ff_cold | `signoff sim` | 60 ns, 5 ps | 704 | 19.57 dB, -33.14 dBc, 0.347 dB |
| `detector_transfer` | tt | present deck | 250 ns, 5 ps | 285 | 15.73 dB, 10.187 dBm |
| | tt | cut | 120 ns, 5 ps | 136 | 15.73 dB, 10.176 dBm |
| | tt | `signoff sim` | 120 ns, 5 ps | 127 | 15.73 dB, 10.176 dBm |
| | tt | new deck | 120 ns, 10 ps | 75 | 15.73 dB, 10.168 dBm |
| | tt | `signoff sim` | 120 ns, 10 ps | 66 | 15.73 dB, 10.168 dBm |
| | ff_cold | present deck | 250 ns, 5 ps | 258 | 14.12 dB, 10.300 dBm |
| | ff_cold | cut | 120 ns, 5 ps | 127 | 14.12 dB, 10.291 dBm |
| | ff_cold | `signoff sim` | 120 ns, 5 ps | 114 | 14.12 dB, 10.291 dBm |
| | ff_cold | new deck | 120 ns, 10 ps | 82 | 14.12 dB, 10.286 dBm |
| | ff_cold | `signoff sim` | 120 ns, 10 ps | 69 | 14.12 dB, 10.286 dBm |

The `detector_trap` figures are the trap rejection, the third harmonic at the tap and the peak
ratio spread. The `detector_transfer` figures are the predicted linear range and full-command
level (the post prints the level to 0.01 dB, and the third decimal is taken from its tables).
Scaled by these ratios, the CI minutes of both benches fall from about 116 to about 72 over the
four corners.

## Closed-loop lengths

The closed-loop benches keep their lengths, because the loop still rings slowly at full command
and a shorter window lands on another part of the ring. `full` cut at 400 ns fails its settling
check at ss_hot, and at ff_cold the same cut moves the drain efficiency by 0.097 points and key-on
by 1.8 %. `step` cut at 900 ns still passes its settling check at tt, but the settling time moves
by 5 %. A longer maximum step does not help either. With `tran 20p 450n 0 50p` the stage's edges
still set the step once it switches, the solver rejects more steps, and `full` took 961 s at tt
against 944 s, with the same figures within 0.011 dB, 0.08 points and 1.3 %. At ff_cold it ran
slower than the present deck from the start (495 s against 432 s at 200 ns) and was stopped at
250 ns. The runs are made the same way as above.

| Bench | Corner | Run | Length | CPU (s) | Figures |
|---|---|---|---|---|---|
| `full` | tt | present deck | 450 ns | 944 | 10.076 dBm, 43.41 %, key-on 112.2 ns |
| | tt | cut | 400 ns | 845 | 10.080 dBm, 43.43 %, key-on 112.2 ns |
| | tt | cut | 350 ns | 735 | 10.052 dBm, 43.33 %, key-on 111.8 ns |
| | tt | 50 ps maximum step | 450 ns | 961 | 10.065 dBm, 43.49 %, key-on 110.7 ns |
| | ss_hot | present deck | 450 ns | 655 | 9.794 dBm, 40.29 %, key-on 143.1 ns |
| | ss_hot | cut | 400 ns | 564 | not settled, -0.080 dB in 50 ns |
| | ff_cold | present deck | 450 ns | 1035 | 10.100 dBm, 45.17 %, key-on 109.1 ns |
| | ff_cold | cut | 400 ns | 934 | 10.076 dBm, 45.08 %, key-on 111.0 ns |
| | ff_cold | cut | 350 ns | 814 | not settled, -0.077 dB in 50 ns |
| `step` | tt | present deck | 950 ns | 1997 | 0.421 dB track error, 211.7 ns settling |
| | tt | cut | 900 ns | 1897 | 0.434 dB track error, 222.4 ns settling |
| | tt | cut | 850 ns | 1792 | not settled, -0.123 dB in 50 ns |

## Clean-clone CI of revision 1d97a3a

The whole `.ci/run` took about 63 minutes on eight cores, and the specification check of
`signoff/ranpulse.toml` 3733 s. Minutes are taken from the start of each run's deck to its last
file, from the CI's run folders. The closed-loop decks at ss_cold (`full`, `step`,
`late_vdrain`) stopped at their operating point within a minute, so this run is shorter than a
run with them would be by about their 100 CPU minutes, and fewer runs shared the cores.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `step` | 33 | 30 | no operating point | 40 |
| `events` | 28 | | | 32 |
| `late_vdrain` | 26 | | no operating point | |
| `full` | 15 | 14 | no operating point | 19 |
| `detector_trap` | 10 | 9 | 9 | 12 |
| `en_phase` | 9 | 8 | 8 | 11 |
| `pwm_sweep` | 5 | 4 | 5 | 7 |
| `detector_transfer`, `pa_sweep` | 1 | 1 | 1 | 1 |

These add up to about 350 CPU minutes, and about 450 with the ss_cold closed-loop runs, against
the 200 of design review row C8.

## Long event benches outside CI

`restart` (carrier stopped for 200 ns at full command, from 350 to 550 ns, then restarted) was run
at ss_cold on revision 761a2e9, with the schematic `icomp` and without the node shunt of the later
decks, and at ff_cold on revision b6e7c63, whose bias start-up sets lower currents at 1.32 V
(`signoff sim signoff/ranpulse.toml restart --corner CORNER`). At both corners the post stops,
because a level window has not settled. The figures below were read from the same waveforms with
the functions of `ranpulse/post.py`.

| Figure | ss_cold | ff_cold |
|---|---|---|
| Whole-high-phase pulses after the restart | 0 (widest 343 ps) | 0 (widest 392 ps) |
| Envelope overshoot against the level before the stop | 4.6 % | 20.1 % |
| Drain peak after the restart | 2.21 V | 2.54 V |
| Final level against the level before the stop | -0.02 dB | +0.12 dB |
| Level check that stops the post | 800 to 850 ns, -0.11 dB in 50 ns | 300 to 350 ns, -0.22 dB in 50 ns |

At ss_cold the overshoot decays by 800 ns, 0.1 dB short of the check. At ff_cold the loop rings
with a period of about 120 ns after key-on and after the restart, and it is still moving by
0.2 dB 300 ns after key-on. That is the ring of `review_keyon_overshoot` and
`review_restart_overshoot` at ff_cold.

The other corners of `events` and `late_vdrain` were run on revision 4d38b9a, which has the same
cells as 60ed763 and the node shunt, and `late_vdrain` at ff_cold again on revision b6e7c63
(`signoff sim signoff/ranpulse.toml BENCH --corner CORNER`). Every row is met there except the
excess of `late_vdrain` at ff_cold, where the loop rings as after key-on.

| Figure (limit) | `events` ss_hot | `events` ss_cold | `late_vdrain` ss_hot | `late_vdrain` ff_cold |
|---|---|---|---|---|
| Output while `en` is low (at most -30 dBm) | -142.5 dBm | -144.5 dBm | | |
| Key-on overshoot (at most 10 %) | 0.70 % | 5.81 % | | |
| `vint` rise while the carrier is stopped (at most 50 mV) | 35.0 mV | 41.3 mV | | |
| Restart overshoot (at most 10 %) | 0.74 % | 5.76 % | | |
| Drain peak after the restart (at most 3.6 V) | 2.12 V | 2.21 V | | |
| Recovery after the drain supply returns (at most 300 ns) | | | 134 ns | 114 ns |
| Excess over the full-command level (at most 1 dB) | | | 0.04 dB | 1.55 dB (missed) |


## Solver tolerances

Two tolerances were tried on `full` at tt, on revision 12d8bdc with the node shunt, three runs
side by side on a loaded machine (`signoff sim signoff/ranpulse.toml full --corner tt` on scratch
copies whose deck differed only in its `.option` line). The time is ngspice's elapsed time.

| Deck | Elapsed (s) | Output power | Drain efficiency | Key-on | Drain peak |
|---|---|---|---|---|---|
| as committed | 688 | 10.197 dBm | 43.83 % | 112.45 ns | 2.429 V |
| `trtol=14` | 604 | 10.199 dBm | 43.83 % | 112.42 ns | 2.404 V |
| `reltol=2e-3` | 578 | 10.200 dBm | 43.83 % | 112.42 ns | 2.405 V |

Either saves 12 to 16 % with the same figures within 0.003 dB, 0.01 points and 0.03 ns, and the
drain peak 1 % lower. That is far from the factor of two that C8 needs, so the decks keep the
default tolerances.

`slow_step` at tt (slow mode: full command, -8 dB from 700 ns, -2 dB from 1500 ns, 2.3 us) was
run on the same revision and took 44 minutes. Its post stops, because the -8 dB level still falls
0.075 dB in the 50 ns before the step: the slow loop approaches its level with a time constant of
about 200 ns. Read from the same waveform, the envelope overshoots its final level by 0.34 % after
the step, and the ratio of the two levels is 5.19 dB with the -8 dB level not yet settled.

## Clean-clone CI of revision c50766c

The whole `.ci/run` took 89 minutes on eight cores and 538 CPU minutes (`time` of `.ci/run`), and
the specification check of `signoff/ranpulse.toml` 5057 s, with no other simulation on the
machine. Minutes are taken from each run's deck to its last file, from the CI's run folders.
`signoff` started `full` and `step` first and `events` and `late_vdrain` only after 43 to
50 minutes, so the check ended with `events` at ff_cold, 84 minutes after it began.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `step` | 42.5 | 34.3 | 36.3 | 51.9 |
| `events` | 36.8 | | | 40.8 |
| `late_vdrain` | 33.3 | | 29.0 | |
| `full` | 18.3 | 15.8 | 15.8 | 23.1 |
| `detector_trap` | 15.1 | 13.3 | 13.6 | 15.6 |
| `en_phase` | 11.0 | 9.2 | 9.6 | 11.4 |
| `pwm_sweep` | 6.8 | 6.1 | 6.3 | 8.9 |
| `pa_sweep`, `detector_transfer`, `detector_pole` | 4.6 | 4.2 | 4.5 | 5.9 |
| `offset`, `icomp_spread`, `startup`, `opamp`, `cmd_ac` | under 1 | under 1 | under 1 | under 1 |

At tt every bench took 2.0 to 2.4 times its minutes in the run of revision 6f01837 below, although
the circuits at tt are the same there (the bias currents at 1.2 V moved by 0.1 % or less), so the
difference lies in the machine rather than in the decks. The op-amp bench's three bias blocks and
`signoff/opamp_crossing.toml` add seconds.

## Clean-clone CI of revision 6f01837

The whole `.ci/run` took about 40 minutes on eight cores, and the specification check of
`signoff/ranpulse.toml` 2279 s. For the first few minutes up to three other simulations shared
the machine, and none after. Minutes are taken from each run's deck to its last file, from the
CI's run folders, and add up to about 238, close to the CPU minutes because no more runs than
cores were going for most of the check. Every closed-loop deck found its operating point at
every corner of the run.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `step` | 18.1 | 14.7 | 15.2 | 20.6 |
| `events` | 17.5 | | | 18.8 |
| `late_vdrain` | 15.4 | | 13.8 | |
| `full` | 8.2 | 6.9 | 7.1 | 10.0 |
| `detector_trap` | 7.4 | 6.5 | 7.2 | 8.7 |
| `en_phase` | 4.9 | 4.5 | 4.5 | 5.9 |
| `pwm_sweep` | 3.1 | 2.7 | 2.5 | 3.8 |
| `pa_sweep`, `detector_transfer`, `detector_pole` | 2.2 | 1.9 | 2.0 | 2.3 |
| `offset`, `icomp_spread`, `startup`, `opamp`, `cmd_ac` | 0.9 | 0.1 | 0.1 | 0.1 |

The same benches took about twice as long per run in the CI of revision 1d97a3a, where more
simulations than cores shared the machine. This run misses C8's 30 minutes and 200 CPU minutes by
about a third and a fifth. Its longest path is `step` at ff_cold, 21 minutes.
