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
| `detector_trap` | eight duties on the real stage | four | about 25 min at the default tolerance with up to nine runs on the machine (tt and ff_cold, same figures within 0.1 dB as at `reltol=1e-4`); 34 to 49 min at `reltol=1e-4` |
| `detector_transfer`, `detector_pole`, `opamp`, `startup`, `cmd_ac`, `icomp_spread`, `offset` | | four, or tt with 30 samples | under 2.5 min each |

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

