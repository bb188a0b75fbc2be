# Ranpulse

Ranpulse is a 1 GHz pulse-width-modulated class E power amplifier IP on IHP SG13G2 for a
low-cost radio transceiver. The width of one drive pulse per carrier period sets the output
amplitude, and an amplitude loop (peak detector, integrator, current-starved PWM generator)
makes the 50 ohm output follow a command, so the nonlinear duty-to-amplitude curve of the class E
stage drops out of the transfer. A mode pin selects a fast loop, which overshoots at key-on
(6.3 % at tt and 19.3 % at ff_cold, where it rings, against a 10 % limit), or a slow loop with
low overshoot. Every block is a hand-written ngspice subcircuit on the kit's devices,
and the detector pair, the integrator and `icomp` are drawn, checked and extracted.

```
 clk_rf ──► pwm_gen ──pwm──► driver ──gate──► pa_core ─────────────► rfout (50 ohm)
            ▲   ▲  (en, carrier present, ready)       │ cap_cmim divider, 2 GHz blocking tank
 pwm_ref ───┘   │ vint                                ▼
 (C V f)    integrator ◄── vdet, vrep (filtered) ── detector pair
                ▲ ▲ icomp, vint_clamp
 vcmd ─► cmd_in (current)        bias ──► icomp reference, op-amp, floor, clamp and command
                                          currents, detector bias
```

## Results

Figures from the clean-clone CI run of revision c50766c (`signoff run signoff/ranpulse.toml`),
with the detector pair, the integrator and `icomp` simulated from their extracted layouts unless
the row says otherwise, and the op-amp fed by the bias block. tt is 1.2 V, 27 C and `vdrain`
0.825 V.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Testbench |
|---|---|---|---|---|---|---|---|
| Output power at full command | at least 8 dBm | 10.20 dBm | 9.97 dBm | 8.30 dBm | 10.23 dBm | extracted | `full` |
| Drain efficiency at full command | at least 30 % (stretch 38 % at tt) | 43.8 % | 40.9 % | 35.8 % | 45.6 % | extracted | `full` |
| Driver power, stated apart | | 38.8 mW | 28.2 mW | 28.1 mW | 51.2 mW | extracted | `full` |
| Overall efficiency, driver included | | 16.7 % | 18.9 % | 14.4 % | 14.2 % | extracted | `full` |
| Control-path power, driver and switch excluded | at most 1.5 mW at tt | 1.29 mW | 1.02 mW | 0.95 mW | 1.60 mW | extracted | `full` |
| Key-on at full command, to within 1 dB | at most 250 ns | 112 ns | 142 ns | 113 ns | 131 ns | extracted | `full` |
| Fast step -8 to -2 dB, settling to within 2 % of the final amplitude | at most 250 ns | 214 ns | -8 dB level still moving (missed) | 236 ns | 207 ns | extracted | `step` |
| Output ratio of that step, error from 6 dB | at most 0.5 dB at tt, 1.0 dB | 0.40 dB | no value (missed) | 0.26 dB | 0.23 dB | extracted | `step` |
| Detector plus integrator offset, 3 sigma of 30 samples | within 5 mV | 3.76 mV | | | | extracted | `offset` |
| Op-amp phase margin, fast and slow bank | at least 60 degrees | 83.2, 72.6 | 85.2, 75.8 | 86.6, 78.5 | 80.4, 67.7 | extracted | `opamp` |
| Bias and icomp start-up after a 1 us ramp | at most 5 us | 3.33 us | 4.22 us | 4.06 us | 2.68 us | extracted | `startup` |
| Predicted static linear range | at least 12 dB (stretch 15) | 15.57 dB | 14.39 dB | 17.22 dB | 15.89 dB | schematic tap network, extracted pair | `detector_transfer` |
| Predicted full-command level | at least 9 dBm | 10.29 dBm | 9.83 dBm | 9.01 dBm | 10.58 dBm | schematic tap network, extracted pair | `detector_transfer` |
| icomp spread, sigma over mean of 30 samples | at most 0.5 % | 0.37 % | | | | extracted | `icomp_spread` |
| Smallest whole gate pulse, below 9 dBm at `vdrain` 0.9 V | at least 14 dB | 14.6 dB | 14.8 dB | 14.9 dB | 13.0 dB (missed) | schematic | `pa_sweep` |
| Key-on and restart overshoot | at most 10 % | 6.3 %, 6.5 % | | | no value (missed); 19.3 %, 19.5 % without the level check | extracted | `events` |
| Late drain supply: recovery, overshoot | at most 300 ns, 1 dB | 101 ns, 0.47 dB | | 94 ns, 0.41 dB | | extracted | `late_vdrain` |

Settling is counted from the command step until the envelope of the output fundamental stays
within 2 % of its final amplitude.

At ff_cold the loop still rings 0.072 dB in the 50 ns before `events` stops the carrier, so that
testbench takes no full-command reference there and gives no overshoot. The two figures shown were
read from the same waveform without that check.

The PWM line runs on a unit current referenced to the carrier period (`pwm_ref`). Its duty curve
from the same run (`pwm_sweep`, schematic):

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| First pulse above the reset level | 50 to 100 mV | 60 mV | 60 mV | 40 mV (missed) | 60 mV |
| Largest duty up to 50 mV above the reset level | 0 % | 0 % | 0 % | 12.0 % (missed) | 0 % |
| Slope from 15 to 35 % duty | 119 to 199 %/V | 140 %/V; 212 %/V settled (missed) | 132 %/V; 182 %/V settled | 211 %/V (missed) | 218 %/V (missed) |
| Top of range above the 38 % full-command duty | at least 10 % | 9.9 % (missed) | 9.7 % (missed) | 18.8 % | 16.3 % |
| Period less longest delay and clear time | at least 0 ps | 290 ps | 150 ps | 40 ps | 285 ps |
| Delayed edges lost | none | none | none | none | none |
| Largest fall of duty as `vint` rises | 0 % | 0 % | 0 % | 0.1 % (missed) | 0 % |

The table's figures come from the 4 ns `vint` staircase of `pwm_sweep`, which reads each level
before the steal mirror has settled, so they understate the slope. The settled figures, 212 %/V at
tt and 182 %/V at ss_hot, are the small-signal slopes read from the closed-loop waveforms of the
fast step between -8 and -2 dB (`doc/attempts/fast_settling.md`, analysis).
`en_phase` gives 0 % at every corner. The latch pair no longer locks at zero at ss_cold, and the
cold corners' steeper curve is what still rings the loop at ff_cold on key-on (`doc/design_notes.md`). A copy of
`pwm_gen` without its steal mirror meets the slope row at every corner in `pwm_sweep` and removes
the ring at ff_cold, but it is not in the design yet, because it leaves the fast step's -8 dB
level unsettled at tt and the slow corners and misses the onset at ss_hot by one step
(`doc/attempts/review_slope.md`).

## Getting started

The project needs ngspice, KLayout, Magic and netgen, the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3 with venv, and the sign-off command `signoff`. Each `signoff run` ends with a verdict
line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | Sets up the Python environment, draws and extracts the core, and runs the closed loop at full command at the typical corner, printing output power, drain and overall efficiency, control-path and driver power, duty, `vint`, key-on time and peak drain voltage. |
| `make check` | Rebuilds the sizing tables and compares them with the committed ones, draws and extracts the core, runs the unit tests, then runs `signoff run` on every configuration in `signoff/`. `.ci/run` calls it. It took about 89 minutes on eight cores in the last clean-clone run (`doc/run_times.md`). |

Longer runs are make targets outside CI, and their results are recorded in `doc/`:
`make staircase` (closed-loop command staircase, `doc/staircase.md`), `make corners-long` (the long
event benches at the corners that CI leaves out, `doc/run_times.md`) and `make crossings` (each
block's shortest bench at the crossings of the specification's ranges, `doc/crossings.md`).
`make pictures` redraws the layout pictures in `doc/`.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V | Core supply of pwm_gen, cmd_in, detector, integrator, icomp, vint_clamp and bias |
| `vdd_drv` | supply | as `vdd` | Driver supply, kept apart so that control-path power can be measured |
| `vdrain` | supply | 0.75 to 0.9 V | Drain supply through the RF choke; the loop is held in reset while it is under about 0.4 V |
| `vss` | ground | | Common ground |
| `clk_rf` | input | CMOS, 1 GHz, 48 to 52 % | Carrier |
| `vcmd` | input | 0 to 600 mV | Amplitude command, linear in output voltage; 600 mV is full command. Input resistance about 180 kohm to `vss`; drive it from a low-impedance source |
| `mode` | input | CMOS | High selects fast, low selects slow. Change it only while `en` is low |
| `en` | input | CMOS | Low holds the integrator in reset and `pwm` low |
| `rfout` | output | 50 ohm | RF output |
| `vint` | output | 0 to `vdd` | Integrator output, a test point |

## Blocks

| Block | File | Function |
|---|---|---|
| `pwm_gen` | `cells/pwm_gen.spice` | Carrier buffer, a direct and a `vint`-controlled line of twelve current-starved stages, a latch pair set by their rising edges, carrier-present detector and enable sequencing |
| `pwm_ref` | `cells/pwm_ref.spice` | Switched-capacitor unit current for the PWM lines (C V f at the carrier, V a third of `vdd`), held while the carrier is stopped, preset from `bias` at power-up, with a ready flag that holds `run` low until it has settled |
| `driver` | `cells/driver.spice` | Eight-stage tapered inverter chain into the switch gate, each stage skewed toward the edge that starts a gate pulse |
| `pa_core` | `cells/pa_core.spice` | 8 mm sg13_hv switch, 3.5 nH choke, series tank and L-match; coils modelled with Q 10 |
| `detector` | `cells/detector.spice` | cap_cmim divider with a 2 GHz blocking tank and a shunt capacitor, around the drawn follower pair |
| `detector_pair` | `cells/detector_pair.spice` | Matched weak-inversion follower pair with hold capacitors, bleed resistors, output low-passes and gate bias; drawn |
| `cmd_in` | `cells/cmd_in.spice` | Command voltage to a current sunk from the summing node |
| `integrator` | `cells/integrator.spice` | Two-stage Miller op-amp, 100 kohm input resistor, switched capacitor bank, reset and clamp; drawn |
| `icomp` | `cells/icomp.spice` | Compensation current sourced into the summing node, a mirror of identical long units with a slew aid for its large diode gate; drawn |
| `vint_clamp` | `cells/vint_clamp.spice` | Top clamp of `vint`: sources current into the summing node once `vint` passes a threshold just above the top of the PWM range, referenced to `vrep` by an rppd drop from a bias copy |
| `drain_sense` | `cells/drain_sense.spice` | Drain-present flag: holds the integrator in reset while `vdrain` is under about 0.4 V, so the loop keys on from below when the drain supply returns |
| `bias` | `cells/bias.spice` | Beta-multiplier reference with start-up, the op-amp, command, floor and clamp currents and the detector gate bias, and a second beta multiplier of its own for `icomp`, whose rsil resistor gives the offset term its temperature shape |
| `ranpulse` | `cells/ranpulse.spice` | Top level; no devices of its own |

The sizing tables in `tables/` are generated by `python3 -m ranpulse.tables` from ngspice sweeps
of the kit's devices. The output fundamental of every closed-loop testbench is taken by the
one-period sliding DFT in `ranpulse/fundamental.py`, and every level that a testbench reports
must agree within 0.05 dB with the 50 ns before it.

## Layout

`layout/core.py` draws the detector pair, the integrator and `icomp` with gdstk around the kit's
own PCells. Matched devices are split into units: the followers and the op-amp input pair sit
common-centroid (ABBA over BAAB) between dummies, and the first-stage mirror and cascodes, the
hold and low-pass capacitors and the bleed, low-pass and gate resistors are interleaved ABBA.
The 101 units of the `icomp` mirror form one common-centroid array with dummies at the ends of
its rows. `make layout` draws the three blocks, extracts them through `signoff extract` (Magic,
capacitance only) and joins the extracted fingers of each device with `ranpulse/extracted.py`,
which keeps every parasitic capacitor. `signoff/integrator.toml`, `signoff/detector_pair.toml`
and `signoff/icomp.toml` run DRC, LVS and extraction on each block and one row on its extracted
netlist, and `signoff/ranpulse.toml` simulates the extracted netlists in every testbench that
uses them. The bias block is not drawn, so the integrator's own row takes an ideal 10 uA
(`benches/opamp_alone.sp`), while `opamp` in `signoff/ranpulse.toml` and
`signoff/opamp_crossing.toml` feed the op-amp from the bias block. The latter holds the op-amp's
margins at ff_passives_wcs, the crossing of fast transistors and worst-case passives.

| Block | Area | Picture |
|---|---|---|
| `integrator` | 149 um by 165 um | `doc/layout_integrator.png` |
| `detector_pair` | 122 um by 154 um | `doc/layout_detector_pair.png` |
| `icomp` | 317 um by 162 um | `doc/layout_icomp.png` |

## Offset budget

Each contributor was run alone with mismatch (every other device with `mm_ok=0`), 30 seeded
samples at tt on the schematics, with `icomp` tied off as the specification's row asks. The
whole gives 4.06 mV at three sigma about a 0.66 mV mean on the schematics of the detector pair
before it was split into matched units.

| Contributor | Sigma, mV at the detector input |
|---|---|
| Detector followers `XMmain`, `XMrep` | 0.77 |
| Detector bleed, low-pass and gate resistors | 0.10 |
| Integrator input pair `XMinn`, `XMinp` | 0.49 |
| Integrator load, cascodes, `XRcasc`, `XRmatch`, `XRin` | 1.04 |
| Integrator clamp, reset and bank switches | 0.005 |
| Command input at zero command | 0.54 |
| All together | 1.16 |
| `icomp`, 0.37 % of its 17.9 mV share of the reading (`icomp_spread`) | about 0.07 |

With `icomp` added in quadrature the three-sigma figure moves by less than 0.01 mV.
ngspice deals its seeded draws in netlist order, and the extracted netlists hold other instances in
another order, so a seed draws other samples on them than on the schematics. With equal draws the
two agree within 0.011 mV. The command input used to sink up to 49 nA at zero command in about one
sample in 25, which read up to 8.5 mV. Its load pair was enlarged and its systematic offset
deepened, and the extracted core now gives 4.73 mV over the 30 seeds of the row and 4.35 mV over
300 seeds, with a largest sample of 4.3 mV (`signoff sim signoff/ranpulse.toml offset --corner tt`,
with and without `--samples 300`; `doc/attempts/offset.md`). The icomp share above is still left
out of the row's bench.
The top clamp of `vint` leaves the spread of `offset` unchanged (1.37 mV sigma with and without it,
tt, 30 samples) and moves every sample by about -0.09 mV, because its threshold resistor draws
5 uA from `vint`.

## Testbenches

| Bench | What it shows |
|---|---|
| `full` | Closed loop keyed on at full command: output power, drain and overall efficiency, control-path and driver power, duty, `vint`, key-on time, peak drain voltage |
| `step` | Keyed on at full command, settled at -8 dB, then the fast-mode step to -2 dB: settling to within 2 % of the final amplitude and the error of the output ratio from 6 dB |
| `slow_step` | The same sequence in slow mode: overshoot |
| `events` | `en` low with the carrier running, key-on, carrier stopped for 1 us and restarted |
| `late_vdrain` | Keyed on at full command, then the drain supply taken away for 110 ns and brought back on a 50 ns ramp: time from its return to within 1 dB of the full-command level measured before, and the largest excess above that level |
| `restart` | Carrier stopped for 200 ns at full command, then restarted |
| `clamp_sweep` | Top clamp current against `vint` above `vrep`: start, level at 2 uA, current 50 mV under the start, and the steal pair's full steal for comparison |
| `staircase` | Closed-loop command staircase from 0 to -18 dB in 3 dB steps (outside CI) |
| `offset` | Detector and integrator offset at the detector input, 30 mismatch samples |
| `icomp_spread` | `icomp` under mismatch, 30 samples |
| `opamp` | Integrator op-amp phase margin in both bank settings, each copy fed by a bias block of its own |
| `startup` | Settling of the op-amp bias current and of `icomp` after 1 us and 100 us supply ramps; the figure is the slowest of them |
| `pa_sweep` | Power stage alone against drive duty, and narrow drives down to the driver's drop edge: power, efficiency, losses, floor below full command, smallest whole gate pulse |
| `pwm_sweep` | Duty against `vint` above the reset level with 48 % and 52 % carriers: onset, top of range, slope, longest delay and the latch pair's headroom |
| `en_phase` | `en` released at ten carrier phases with `vint` at rest, after the line reference is ready |
| `detector_pole`, `detector_trap`, `detector_transfer` | Detector poles; tap harmonics and peak reading against the output fundamental on the real stage's waveform; reading against tap amplitude and the static linear range it predicts |
| `cmd_ac` | Command to `vint` transfer with the loop open |

The design review and its covering runs are in `doc/design_review.rst`, the failures met during
design in `doc/design_notes.md`, the attempts on rows not met yet in `doc/attempts/`, and the
simulation times in `doc/run_times.md`.
