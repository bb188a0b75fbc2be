# offset

The specification's row asks for the detector plus integrator offset, referred to the detector
input, within 5 mV at three sigma of 30 seeded samples, on the extracted core (`offset`, tt).

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | Schematics of the first cut with `icomp` tied off: followers and op-amp input pair of 80 um2. | 4.34 mV | First cut's CI |
| 2 | Detector pair with its resistors and capacitors in matched units, integrator with unit fingers in every copy of `ibias`, schematics. | 3.55 mV (mean 0.8 mV, sigma 0.94 mV) | `signoff sim signoff/ranpulse.toml offset --corner tt --samples 30 --schematic` |
| 3 | The same circuits on the merged Magic extraction of the drawn detector pair and integrator. | 6.62 mV (sigma 1.90 mV); 5.2 mV with only the detector pair extracted and 4.2 mV with only the integrator extracted | `signoff sim signoff/ranpulse.toml offset --corner tt --samples 30`, and two scratch configurations that extract one block each |

The extracted netlists hold the same devices, widths, lengths and finger counts as the schematics
(`build/extracted/*_merged.spice`), so the doubled spread is not explained yet. The next step is
to run each matched pair alone with mismatch on the extracted netlist, as was done for the
schematic budget in the README, and to compare the drawn pair's junction areas and the series
resistor segments with the schematic's.
