# review_icomp_spread

The row asks that `icomp` spread by at most 1.5 % at three sigma under mismatch (sigma over mean at
most 0.5 %, 30 seeded samples at tt, `icomp_spread`).

| Attempt | What changed | Sigma over mean | Run |
|---|---|---|---|
| 1 | `icomp` as a cell of its own: PMOS mirror of identical 2 um by 10 um units (48 in the diode, 2 at the output), fed by a 5 uA copy `XMOR` of the bias core, every ratioed mirror in `bias` of identical units. | 2.9 % (0.215 uA, sigma 6.3 nA) | `signoff sim signoff/ranpulse.toml icomp_spread --corner tt --samples 30` |
| 2 | The `icomp` mirror four times larger (192 diode and 8 output units). | 2.9 %, unchanged, so the mirror is not the main share | Same bench on a scratch copy of the cells |
| 3 | The core diode `XM1` and its copy `XMOR` four times the gate area (L 8 um). | 1.26 %, with `icomp` moved to 0.277 uA because the core's ratio changed; not kept | Same bench on a scratch copy of the cells |

`icomp` is an absolute current taken from the beta multiplier, so every device of the core
(`XM1`, `XM2`, `XMP1`, `XMP2`) and the copy `XMOR` moves it. Attempt 3 halved the spread by
enlarging two of them, and what is left comes from the rest of the core. Reaching 0.5 % at one
sigma needs the whole core and the copy at roughly ten times their gate area, redrawn with
`XRb` reset for the same current, or an `icomp` taken as a ratio of the command input's own
reference so that its spread tracks the command current.

| Attempt | What changed | Sigma over mean | Run |
|---|---|---|---|
| 4 | A reference of its own for `icomp` in `bias`: a pair of 18 and 144 PMOS units near weak inversion, rppd and rsil in series, an NMOS mirror of 2 um by 40 um units, and an `icomp` mirror of 96 and 4 units of 2 um by 30 um. | 0.43 %, met | `signoff sim signoff/ranpulse.toml icomp_spread --corner tt --samples 30` |

Attempt 4 meets the row. With 40 um `icomp` units it read 0.40 %, and with 20 um units 0.50 %;
30 um keeps the start-up within 5 us (`startup`).
