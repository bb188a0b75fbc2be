# Crossings of the ranges

Each block's shortest testbench was run once at the crossings that the specification's ranges
allow, with `make crossings` (`long/crossings.toml`, which adds four corners to the main
configuration). The op-amp rows were run again after the compensation capacitor went from 0.5 to
0.66 pF (`signoff sim long/crossings.toml opamp` at the four crossings, extracted integrator); the
first run, on the 0.5 pF layout, had missed at ff_hot_low and ss_passives_bcs.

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
| Bias start-up, us (at most 5) | 4.64 | 1.78 | 4.59 | 2.34 |
| Stage at 48 %, dBm (at least 9.5) | 14.13 | 11.31 | 14.23 | 10.99 |
| Duty for 9 dBm, % (at most 38) | 30.2 | 34.3 | 30.9 | 34.5 |
| Drain efficiency there, % (at least 30) | 33.2 | 47.2 | 33.0 | 47.8 |
| Peak drain voltage at 48 %, V (at most 3.6) | 3.32 | 2.74 | 3.42 | 2.56 |
| Floor below 9 dBm, dB (at least 14) | 15.2 | 13.2 (missed) | 15.7 | 12.9 (missed) |
| Smallest whole gate pulse, % | 11.0 | 13.3 | 9.3 | 19.3 |
| PWM onset above the reset level, mV (at most 100) | 225 (missed) | no mid-range | 300 (missed) | no pulse |
| PWM top of range, % | 41.7 | 17.2 | 22.2 | none |
| Command path slope, dB/decade (at most -17) | -26.0 | -26.0 | -25.6 | -24.9 |
| Predicted static range, dB (at least 12) | 11.0 (missed) | 12.3 | 6.4 (missed) | 14.4 |
| Predicted full-command level, dBm (at least 9) | 8.29 (missed) | 10.98 | 8.16 (missed) | 10.94 |

The PWM generator stops working at two crossings: at ff_hot_low its duty tops out at 17 %, and at
ss_passives_bcs it gives no pulse within 450 mV of the reset level, because the first cut's PTAT
line current and its floor move with temperature and resistor corner (row C1 of the design
review, listed as `carrier_reference` in `signoff/pending`). The tap network's ratio rides on the
capacitor corner while its tank coil does not, so with wcs capacitors the full-command level falls
under 9 dBm and the predicted range narrows (6.4 dB at ff_passives_wcs, where `icomp` is also at
its highest). These are kept as findings here and are not yet rows of the main configuration.
