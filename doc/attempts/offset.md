# offset

The specification's row asks for the detector plus integrator offset, referred to the detector
input, within 5 mV at three sigma of 30 seeded samples, on the extracted core (`offset`, tt).

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | Schematics of the first cut with `icomp` tied off: followers and op-amp input pair of 80 um2. | 4.34 mV | First cut's CI |
| 2 | Detector pair with its resistors and capacitors in matched units, integrator with unit fingers in every copy of `ibias`, schematics. | 3.55 mV (mean 0.8 mV, sigma 0.94 mV) | `signoff sim signoff/ranpulse.toml offset --corner tt --samples 30 --schematic` |
| 3 | The same circuits on the merged Magic extraction of the drawn detector pair and integrator. | 6.62 mV (sigma 1.90 mV); 5.2 mV with only the detector pair extracted and 4.2 mV with only the integrator extracted | `signoff sim signoff/ranpulse.toml offset --corner tt --samples 30`, and two scratch configurations that extract one block each |
| 4 | Integrator mirror `XMdiode`, `XMmirror` at 22.4 um by 4 um (90 um2, same W/L) in the schematic and the drawing. DRC and LVS clean, fast and slow phase margin 81.6 and 77.0 degrees at tt, 79.0 and 74.4 at ff_cold. Not kept, because seed 25 still fails and the nominal offset rose. | 6.06 mV (sigma 1.59 mV); seed 25 still reads 7.5 mV. The mirror alone falls from 1.00 to 0.41 mV sigma, but the nominal offset rises from 0.68 to 0.89 mV | `signoff sim signoff/ranpulse.toml offset --corner tt`, `signoff run signoff/integrator.toml` |
| 5 | `cmd_in` load pair `XML1`, `XML2` at 8 um by 2 um (16 um2, twice the area) and `XMS` at eight times `XML2` instead of four, which deepens the systematic offset that holds `XMC` off at zero command from about -12 to -19 mV at `vhalf`. The command's zero moves up by the same amount, which takes about 43 nA off `i_cmd` at every command, so the `icomp` diode grew from 48 to 60 units (0.21 to 0.17 uA). Kept. | 4.73 mV over the CI's 30 seeds (mean 0.6 mV, sigma 1.37 mV), seed 25 now 4.3 mV; 4.35 mV over 300 seeds (mean 0.57 mV, sigma 1.26 mV), largest sample 4.3 mV. `detector_transfer` at tt: predicted range 15.7 dB (14.8 before), full-command level 10.19 dBm | `signoff sim signoff/ranpulse.toml offset --corner tt`, the same with `--samples 300 -j 2`, and `detector_transfer --corner tt`, all on the extracted core |

## Cause

The extracted netlists are not the cause. The merged devices carry the schematic's `w`, `l` and
`ng`, and the kit scales each instance's mismatch by its whole gate area, so a merged device draws
the same spread as its schematic twin. This was checked in two ways on scratch copies of the
bench deck. With the kit's mismatch off and the same threshold offsets put in series with the
gates of the eight matched devices (followers, input pair, cascodes, mirror), the two netlists
agree within 0.011 mV in each of 15 samples. With the kit's mismatch on one block alone, the
spreads also agree, as the table shows.

| Mismatch on | Schematic sigma | Extracted sigma |
|---|---|---|
| Detector pair alone | 0.563 mV | 0.562 mV |
| Integrator alone | 1.014 mV | 0.999 mV |
| Everything (the bench) | 0.936 mV | 1.903 mV |

The difference is in the draw. ngspice deals the seeded random numbers to the instances in
netlist order, and the extracted netlists hold other instances in another order (dummies, eight
`XRin` segments, separate capacitor units). Each seed therefore gives every device another
sample, the schematic `bias` and `cmd_in` included, and the 30 samples of the two runs share
nothing. The extracted run contains seed 25, in which `cmd_in` sinks 49 nA from the summing node
at zero command. That puts 5.0 mV across `XRin` and reads 8.5 mV at the detector input. The other
29 samples give 1.27 mV sigma.

`cmd_in` holds `XMC` off at zero command only by a systematic offset. Its second stage `XMS` is
four times as wide as `XML2` but carries the same 2.5 uA, so `o2` sits about 95 mV under `o1` and
the input pair needs -12.4 mV at `vhalf` to balance. The random offset is 5.0 mV sigma at `vhalf` (5.8 mV
with `bias` mismatch), nearly all from `XML1` and `XML2`. Their 8 um2 mismatch is multiplied by
about three, because the 40 kohm degeneration cuts the pair's transconductance. When the random
part beats the systematic one, `XMC` conducts. This happened in 10 of 260 samples, with 12 to 49 nA
into the summing node.

The spread of the design itself was measured over seeds 1 to 130 on each netlist. The schematic
gives 4.20 mV (mean 0.69 mV, sigma 1.17 mV) and the extracted netlists 5.31 mV (mean 0.62 mV,
sigma 1.56 mV). Windows of 30 consecutive seeds, one starting every tenth seed, range from 3.5 to 4.6 mV on the schematic and from
3.3 to 7.1 mV on the extracted netlists. All 260 samples together give 4.79 mV, and 4.29 mV
without the ten `cmd_in` samples. The schematic's 3.5 mV was a favourable draw. The design sits
at the limit, and any change of instance order (a redrawn block, for example) moves the 30-seed
figure by more than a millivolt with no change of the circuit.

## What is left

Without `cmd_in` mismatch the extracted core gives 3.76 mV over 130 seeds. The mirror `XMdiode`,
`XMmirror` is the largest share there (1.00 mV sigma, against 0.68 mV for the followers and
0.46 mV for the input pair, 60 seeds each on the schematic). Two changes are needed.

- `cmd_in` must keep `XMC` off at zero command in every sample. That needs its random offset cut
  several times, for example with `XML1` and `XML2` ten times larger or with less degeneration.
  Both also change the systematic offset, which is part of the command transfer (about -25 mV at
  `vcmd`, 8.6 mV at the summing node), so `icomp` must then be set again on `detector_transfer`.
  Note that at any command above zero the same random offset gives 3.4 to 4.0 mV sigma at the
  summing node (4.3 to 4.9 mV at the detector input), and no row covers it yet.
- The mirror of attempt 4, with `XMdrive` or `XRmatch` set again so that the nominal offset
  returns to 0.68 mV. From the shares above it should take the spread of the rest from about 1.3
  to 0.9 mV sigma. The 130-seed runs of attempt 4 cannot confirm this, because they draw other
  samples again: 3.91 mV without `cmd_in` mismatch (3.76 mV before) and 4.63 mV with it (5.31 mV
  before).

## Where it stands

Attempt 5 meets the row with the command input's tail gone. The spread of the rest is still about
1.3 mV sigma, so the 3 mV aim is not reached. The integrator mirror of attempt 4, with the nominal
offset set back, is the next step.
