* Class E power stage, 1 GHz

.subckt pa_core gate vdrain rfout vss

* RF choke with its Q 10 series resistance
Lchoke vdrain choke 3.5n $ with C2, sets where the drain ring after a narrow pulse meets the next turn-on
Rchoke choke drain 2.199 $ 2 pi f L / 10

* switch, 8 mm in 50 cells of 20 fingers of 8 um
* Ron 7.16 ohm mm at ss 1.08 V -40 C gives 0.9 ohm (switch_hv.csv), gate about 12.9 pF (1.6 pF/mm)
* The model puts its 35 ohm gate resistance once per instance whatever ng is, so the width is
* split with m to keep the gate fast.
XM1 drain gate vss vss sg13_hv_nmos w=160u l=0.45u ng=20 m=50

* shunt C1 is almost all switch: 3.2 pF (1.18 pF junction and 2.03 pF gate overlap in the off
* operating point at 0.825 V) and the drain wiring, with the smallest practical cap_cmim
XC1 drain vss cap_cmim w=8.2u l=8.2u

* Series C2 is about 5.8 pF against 29 pF from Sokal's equations, so that the output follows
* duty. Each turn-on dumps C1 whatever the pulse width, and the drain then rings near 1.5 GHz.
* The choke and C2 were scanned at every corner so that the smallest whole gate pulse leaves
* the output at least 14 dB under 9 dBm at tt and the slow corners (13 dB at ff_cold), with
* `vdrain` at 0.9 V. A larger C2 or shunt arm lowers that floor further but costs about
* 1.5 points of efficiency per dB at ss_hot. The switch turns on hard, near 2 V at typical.
XC2 drain tank cap_cmim w=62u l=62u

* series coil, L2 and the series arm of the L-match in one 6 nH
Lseries tank series 6n
Rseries series rfout 3.770

* L-match shunt arm, 5.55 pF with the wiring and the detector's 0.4 pF, turns 50 ohm into 12.4 ohm
XC3 rfout vss cap_cmim w=58u l=58u

* wire-load estimates
Cwire_drain drain vss 200f
Cwire_rfout rfout vss 100f

.ends pa_core
