# Crossings of the ranges

Each block's shortest testbench is run once at the crossings that the specification's ranges
allow, with `make crossings` (`long/crossings.toml`, which adds four corners to the main
configuration). The figures below come from one `make crossings` run of revision 60ed763 (the
carrier-referenced PWM line, five `icomp` output units, the detector pair, integrator and `icomp`
from their extracted layouts). The runs took about 12 minutes on three cores. The first run, on
the first cut's PTAT line, found the line stopping at ff_hot_low and ss_passives_bcs; that no
longer happens.

| Crossing | Process | vdd | Temperature | Resistors and capacitors | vdrain |
|---|---|---|---|---|---|
| `ss_cold_high` | ss | 1.32 V | -40 C | wcs | 0.9 V |
| `ff_hot_low` | ff | 1.08 V | 85 C | bcs | 0.75 V |
| `ff_passives_wcs` | ff | 1.32 V | -40 C | wcs | 0.9 V |
| `ss_passives_bcs` | ss | 1.08 V | 85 C | bcs | 0.75 V |

| Figure (row) | ss_cold_high | ff_hot_low | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|
| Op-amp phase margin, fast, deg (at least 60) | 83.3 | 73.4 | 82.5 | 77.1 |
| Op-amp phase margin, slow, deg (at least 60) | 67.5 | 65.1 | 65.9 | 67.2 |
| Bias and `icomp` start-up, us (at most 5) | 4.64 | 2.67 | 4.59 | 4.13 |
| Stage at 48 %, dBm (at least 9.5) | 14.13 | 11.31 | 14.23 | 10.99 |
| Duty for 9 dBm, % (at most 38) | 30.2 | 34.2 | 30.9 | 34.5 |
| Drain efficiency there, % (at least 30) | 33.2 | 47.2 | 33.0 | 47.8 |
| Peak drain voltage at 48 %, V (at most 3.6) | 3.32 | 2.74 | 3.42 | 2.56 |
| Floor below 9 dBm, dB (at least 14) | 15.2 | 13.2 (missed) | 15.7 | 12.9 (missed) |
| Smallest whole gate pulse, % (at most 9) | 11.0 | 13.3 | 9.3 | 19.3 |
| Drives reaching the gate at part height (none) | 0 | 1 (missed) | 1 (missed) | 1 (missed) |
| PWM onset above the reset level, mV (50 to 100) | 60 | 70 | 90 | 60 |
| PWM duty up to 50 mV above reset, % (0) | 0 | 0 | 0 | 0 |
| PWM slope from 15 to 35 %, %/V (119 to 199) | 124.9 | 146.6 | 107.2 (missed) | 150.6 |
| PWM top of range above 38 %, % (at least 10) | 9.09 (missed) | 10.26 | -1.48 (missed) | 10.52 |
| PWM period less longest delay and clear, ps (at least 0) | 324 | 266 | 458 | 139 |
| PWM duty fall, % (0), delayed edges lost (none) | 0, none | 0, none | 0, none | 0, none |
| Command path slope, dB/decade (at most -17) | -26.5 | -30.8 | -26.1 | -26.5 |
| Predicted static range, dB (at least 12) | 15.2 | 5.1 (missed) | 13.6 | 14.0 |
| Predicted full-command level, dBm (at least 9) | 8.77 (missed) | 9.39 | 9.21 | 10.98 |

The PWM line now works at every crossing, with no fold-back, no lost edge and its onset inside
50 to 100 mV. Where fast transistors meet worst-case capacitors (ff_passives_wcs), its range
tops out at 36.5 %, under the 38 % of the row, and its slope falls to 107 %/V. The line's unit
current is C V f of a cap_cmim capacitor, so it rises with the capacitor corner while the fast
transistors shorten each stage's delay. The cause has not been measured further. The duty that 9 dBm asks for there is 30.9 %, so the loop still
reaches full command, with less margin than the row asks.

At ff_hot_low the command input leaves regulation. Its OTA holds the source of `XMC` 94 mV
under `vcmd / 2` at full command and sinks 0.11 uA at zero command, because the first stage's
output cannot fall below about 50 mV, where the wide second-stage NMOS `XMS` still conducts at
85 C on the fast corner (a DC sweep of `cmd_in` and `bias` at that crossing). The command current
then runs from 0.11 to 1.85 uA on a curve, and the predicted range falls to 5.1 dB whatever c is
(the prediction swept c from 16 to 24 mV on that run's tables). A resized mirror and second stage
with reworked compensation gave 15.24 dB there (`signoff sim long/crossings.toml
detector_transfer cmd_ac` at the four crossings, revision 1da29c8), but it moved the command's
zero and cost the step row at tt, so it was taken back (`doc/design_notes.md`, crossings of the
carrier-referenced line). `icomp` settled in 5.1 and 5.4 us
at the two cold crossings with vdd at 1.32 V on that revision. With the 200 kohm slew-aid resistor
of revision 030074d the start-up row reads 4.64 and 4.59 us there, the op-amp bias now being the
slowest (`signoff sim long/crossings.toml startup`), which the table gives. The full-command level
at ss_cold_high is 0.23 dB under 9 dBm. The stage floor and the part-height drive are the misses
of the four corners (`doc/attempts/review_stage_floor.md`, `doc/attempts/review_no_runts.md`).
These findings stand in `signoff/pending` under `crossings` and are not rows of the main
configuration.
