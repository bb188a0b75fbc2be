# Design notes

Each entry is a failure met while the blocks were designed, with its cause and the fix. Figures
come from the runs named in each entry, at the typical corner unless another is named.

## Power stage

**One 1000-finger switch lost 6 dB.** The SG13G2 MOS model adds a 35 ohm gate resistance once
per instance, whatever `ng` is, so the channel lagged the gate by about 250 ps and the stage gave
4.5 dBm. The 8 mm switch is now 50 instances (`m=50`) of 20 fingers, about 0.7 ohm of gate
resistance in all. The same trap holds for any large `sg13_hv_nmos`, and the DC table
`tables/switch_hv.csv` does not show it.

**Output did not follow duty with Sokal's values.** With C1 = 5.6 pF and C2 = 29 pF, from
Sokal's equations through the thesis (section 2.1), the output stayed at 8.5 to 9.0 dBm from 25 %
to 48 % duty, so the loop had nothing to control. C2 was cut to 3.2 pF and C1 to 4.2 pF, as the
thesis describes in section 2.4, and the L-match set to 12 ohm. The output now rises 1.8 dB from
35 % to 48 % (`pa_sweep`). The price is hard switching at about 1.8 V at full command (2.1 V after the retune below). A
piecewise-linear model of the network that agrees with ngspice shows that this rise and
zero-voltage switching at the same duty exclude each other here. Efficiency at the full-command
duty is still 39.8 % at typical.

**The output floor at narrow pulses was too high.** With C1 = 4.2 pF, C2 = 3.2 pF and an 8.4 nH
series coil, the narrowest clean gate pulse (about 150 ps, since the driver drops shorter ones)
still gave 1.9 dBm, only 6.9 dB under the full-command level. Every turn-on dumps C1 whatever the
pulse width, which holds the output up. The -8 dB command of the step (0.7 dBm) was then out of
reach and the loop could only skip pulses there. A scan of C1, C2, L2 and the match at typical
(`pa_sweep` drive widths of 9 % to 48 %) chose C1 of the switch alone plus 0.1 pF, C2 = 5 pF and
6 nH. The output now spans 8.8 dBm at 35 % to -3.7 dBm at 9 %, gives 11.6 dBm at 48 %, and
keeps 41 % drain efficiency at 35 % (`pa_sweep`, tt).

**Runt pulses at the gate.** A plain taper passed 120 to 150 ps pulses at 36 to 92 % of the
supply. Skewing stages 3 to 5 toward the edge that starts a gate pulse narrowed the band of
partial pulses to about 10 ps (97 to 106 ps at typical). Feedback inverters on the inner nodes did
not sharpen it further, and a slow early stage pushed the cut-off above 150 ps, which costs range
at low output. A minimum pulse width enforced before the chain remains to be done.

**The smallest whole gate pulse stayed near 19 % at the slow corners.** The six-stage driver
dropped pwm pulses under about 150 ps at ss_cold and passed 155 to 160 ps at 65 to 87 % of the
supply (a staircase of pwm widths in 5 ps steps into the driver and core). Its smallest whole
gate pulse was 186 ps. The chain was redrawn with eight stages, a taper of about 2.4 and
every stage skewed toward the edge that starts a gate pulse. The drop edge moved to about
110 ps of pwm at ss_cold and ss_hot, 70 ps at tt and 50 ps at ff_cold, but a pulse that gets
past it is stretched to 19 to 20 % of a period at the slow corners (`pa_sweep`,
`min_gate_pulse_pct`). No inverter chain tried reached 9 %. About forty sizings (six to ten
stages, tapers of 1.9 to 2.6, skews of 0.7 to 6) gave between 12 % and 50 % at ss_cold, and
a lower drop edge always came with a longer stretch. The output stage alone, driven by an
ideal 20 ps edge, needs an 80 ps input pulse for a whole 72 ps gate pulse at ss_cold. The
rest of the chain cannot deliver a clean pulse that short at 1.08 V and -40 C.

**The network held the output up at narrow pulses.** With a 4 nH choke and C2 of 5 pF, an
ideal 90 ps gate pulse with 40 ps edges still gave -4.6 dBm at typical with `vdrain` at 0.9 V,
13.6 dB under the 9 dBm full-command level. Each turn-on dumps C1 whatever the pulse width,
and the drain then rings freely near 1.5 GHz. How much of that ring is left at 1 GHz depends
on the choke and C2 far more than on the pulse. Scans with ideal gate pulses at typical,
ss_cold, ss_hot and ff_cold chose a 3.5 nH choke, C2 of 62 um square (about 5.8 pF) and the
shunt arm of 58 um square. The output with the smallest whole pulse at 0.9 V is then 14.6 dB
(tt), 14.8 dB (ss_hot) and 14.9 dB (ss_cold) under 9 dBm (`pa_sweep`), although the slow
corners' pulses are about twice as wide as planned. At ff_cold it is 13.0 dB.

**A steeper network costs efficiency at the slow corners.** Every change that lowered the
floor (larger C2, larger shunt arm, longer series coil, narrower switch at ss_cold) also
lowered the drain efficiency at the full-command duty, by about 1.5 points per dB of floor at
ss_hot. The chosen network gives 38.5 % at ss_hot and 13.0 dB of floor at ff_cold. No point
of the scans met both 38 % at ss_hot and 14 dB at ff_cold. A switch of 7.2 mm or of 8.8 to
9.6 mm made the floor at ff_cold worse, because C1 is part of the tuning there.

**Pulses just above the drop edge reach the gate at part height.** In a band of about 3 ps
of pwm width (108 to 110 ps at ss_cold, 50 to 52 ps at ff_cold, in 2 ps steps) the gate peaks
at 10 to 89 % of the supply. `pa_sweep` in 5 ps steps finds one such drive at ss_hot, ss_cold
and ff_cold (`runt_count`). A weak inverter from n3 back to n2, for hysteresis, narrowed the
band to about 2 ps at ss_cold and moved the drop edge up by 3 to 13 ps, so it was left out.

**Dropping alternate pulses gains only 2 dB.** With the smallest whole pulse in every other
period at 0.9 V, the 1 GHz output fell by 1.7 dB at tt and 2.0 dB at ff_cold, not the 6 dB of
a halved pulse rate, because the drain rings for more than one period after each turn-on. The
500 MHz subharmonic came out at -11 to -12 dBc, and the 1.5 GHz ring at 3 to 4 dB above the
1 GHz output (exploratory runs of the driver and core at tt and ff_cold).

**The bench took five minutes a corner.** With 33 copies in one transient, the common time
step followed the edges of every copy, and `pa_sweep` needed 310 to 320 s at tt and ss_cold.
The narrow drives now rerun the six duty copies in four groups, with their sources changed
by `alter`, which brings a corner to 65 to 135 s. The supply of the pulse source is kept in a
shell variable, because a vector made after one transient is gone from the plot of the next.

## Detector

**Tap at 280 mV instead of 300 mV.** Under RF the follower gate loads the tap with about twice
its operating-point capacitance. The divider capacitor was raised to 0.68 pF.

**Follower pole too close to the low-pass.** With 30 kohm and 0.63 pF the follower's own pole was
only three times faster than the output low-pass. 22.5 kohm and 0.50 pF give 6.6 times.

**Low-pass pole below 8 ns.** The follower's output resistance adds to the low-pass resistor. The
capacitor is sized against the sum.

**Trap rejection misses at the capacitor corners.** The cap_cmim corner moves the trap's
capacitance by 10 % while the coil has no corner, which detunes the trap by 5 %, and at a coil Q
of 20 at 2 GHz that costs about 7 dB. The trap capacitor is already the largest that the tap
ratio allows. Tuning the coil 1.7 % low balances the two corners and lifts the worst case from
9.6 to 11.1 dB, still short of 15 dB.

**Slow drift after the carrier starts.** The gate's DC shift under RF relaxes through the gate
resistor and the tap capacitance. 26 kohm instead of 52 kohm brought it from about 75 ns to 40 ns.

**The tap lifted the third harmonic by about 17 dB.** Above its series resonance the 2 GHz trap
leg is inductive, and it resonated with the divider capacitor near 2.8 GHz. A linear model of the
tap network gave 0.34 of rfout at 1 GHz and about 7 times that ratio at 3 GHz. The first cut's
trap also gave only 11.3 to 11.7 dB of second-harmonic rejection at the capacitor corners. The
linear model shows why no shunt trap can reach 15 dB there: with the cap_cmim corner at 10 % the
trap is detuned by 5 %, and for 15 dB the trap capacitor would have to be 0.63 of the whole tap
capacitance, while the divider ratio of 0.35 leaves it at most 0.49. The tap network is now a
series one. A parallel tank (15 nH, Q 10, with 0.44 pF) sits between the divider capacitor and the
tap, resonant at 1.96 GHz, and a 1.05 pF shunt capacitor at the tap sets the ratio. The tank
blocks the second harmonic, and above it the network is a capacitive divider with no resonance,
so the third harmonic falls. Note that the tank's inductance does not follow the capacitor
corner, so the ratio moves by about 0.5 dB between the wcs and bcs corners in the linear model.
At tt the stage's own waveform gives 21.5 dB of rejection at the tap and a third harmonic 34.8 dB
under the fundamental, at 25 % duty (`detector_trap`, tt).

**The detector alone was not the cause of the narrow range.** With a pure sine at the tap the
first cut's followers already gave 17 dB of range with one offset c of 17 mV at tt, 16 dB at
ss_hot and 18 dB at ff_cold (exploratory follower decks). Four times the follower width, which
keeps the peak current in weak inversion, gave less range (15.4 dB at tt), so the followers were
kept. The first cut needed c near 50 mV because the waveform's harmonics, lifted by the tap
resonance and changing with duty, moved the reading against the fundamental. With the new tap the
reading over 10 to 45 % duty stays within 0.09 dB of its value at the full-command duty
(`detector_trap`, tt).

**The range collapses when c is below its best value.** Over the detector's transfer the range
falls from 18 dB to about 9 dB when c is 15 % under its best value, and only to about 14 dB when c
is 30 % over it. `icomp` is therefore set at or a little above the best c at every corner.

The low-pass pole reads 10.97 ns at ss_hot and 6.80 ns at ff_cold against 8 to 10 ns
(`detector_pole`), because the rppd and cap_cmim corners move its RC by about 20 % together.
At ff_cold the peak reading moves by 0.33 dB at 10 % duty and 0.25 dB at 15 % against 0.15 dB,
and the tap's third harmonic is 33.1 dBc down at 10 % duty (`detector_trap`, ff_cold).

## Integrator

**DC gain of 59 dB with a plain NMOS mirror.** The kit's NMOS reaches a gm/gds of only 20 to 40.
A low-voltage cascode mirror gives 67 dB.

**Systematic offset of -1.6 mV.** The input pair saw drain-source voltages of 0.16 V and 0.31 V.
A matching 10 kohm resistor (`XRmatch`) equalises them, and the offset is about -0.05 mV.

**GBW of 44.5 MHz at ss_hot.** The input pair is in weak inversion, so its gm falls with
temperature at a fixed bias. The tail went from 20 to 24 uA and Cc from 0.55 to 0.5 pF.

**Slow-mode phase margin of 61 to 64 degrees.** The nulling zero was too high; Rz went from 2.2
to 6.5 kohm.

**Clamp too shallow and leaky.** A 16:1 pair with a 2 uA tail held `vint` only 33 mV under
`vrep` and leaked about 50 nA near it. A 128:1 pair with a 1 uA tail and a 1:2 mirror holds it
62 to 102 mV under `vrep` across the corners.

**Clamp tail copied from a 4.5 um finger.** The 1 uA clamp tail (0.9 um, one finger) mirrored a
10 uA diode of two 4.5 um fingers, a ratio of unequal fingers that the narrow-width effect moves.
Every copy of `ibias` now uses 0.9 um fingers: the diode has ten, the tail 24, the output load 60
and the clamp tail one. The phase margins moved by less than 0.1 degree (`opamp`, tt).

## Top clamp

`vint_clamp` shifts `vint` down by the drop of a bias copy across `XRshift` and compares it with
`vrep` in a PMOS pair. Twice the current of the pair's `vrep` side is mirrored against a PMOS copy
of the whole tail, and only the excess is sourced into the summing node, so the clamp is off by a
margin of currents rather than by the tail of an exponential. `XRshift` is the value to move when
the PWM range moves.

| Corner | Start (0.1 uA) | 2 uA | Full steal | Current 50 mV under the start |
|---|---|---|---|---|
| tt | 362 mV | 408 mV | 337 mV | 0.08 nA |
| ss_hot | 384 mV | 444 mV | 366 mV | 0.49 nA |
| ss_cold | 232 mV | 290 mV | 222 mV | under 0.01 nA |
| ff_cold | 418 mV | 449 mV | 337 mV | 0.01 nA |

Levels are `vint` above `vrep` from `clamp_sweep`, on the first cut's PTAT line. The clamp starts
10 to 25 mV above the full steal at tt and the slow corners and 80 mV above it at ff_cold. On the
carrier-referenced line the full steal comes at 287, 319, 188 and 271 mV at tt, ss_hot, ss_cold
and ff_cold, while the clamp's start stays at 362, 384, 232 and 418 mV, so the clamp now sits 44
to 147 mV above the range (`signoff sim signoff/ranpulse.toml clamp_sweep --corner CORNER`,
revision bc44220). `XRshift` has not been set again for the new line. With the clamp in place `full`
at tt reads 9.98 dBm, 43.1 % drain efficiency and 167 ns key-on as before, and 0.93 mW of
control-path power against 0.91 mW.

**The clamp leaked 4 nA into the summing node.** The first version subtracted the dead zone at
the NMOS diode of the pair's `vrep` side and turned the excess over through an NMOS mirror into a
PMOS diode. With the clamp off, that 8 um by 1 um NMOS still leaked about 4 nA at zero gate
drive (0.4 mV at the detector input), and the kit's NMOS of that size leaks about 10 nA at
ss_hot. The dead zone now sits on the PMOS diode's node, which a PMOS copy of the tail holds at
`vdd` until the clamp starts, so the output PMOS has no gate drive and leaks 10 to 60 pA (DC
sweeps of `vint` at tt and ss_hot, outside the benches).

**One mismatch sample of `offset` moved by 0.45 mV.** `offset` nulls the op-amp with `vint` at
0.6 V, which is 0.305 V above `vrep` at tt. With the mirrors in weak inversion the clamp's start
spread by about 15 mV (one sigma, 20 seeded DC sweeps), and one of the 30 samples of `offset` put
3.6 nA into the summing node. The copies now run in moderate inversion (PMOS fingers 5 um by
4 um, NMOS 5 um by 10 um), which cut the spread to about 10 mV, and with `XRshift` raised from
70 to 79 kohm the start sits 0.36 V above `vrep` at tt (0.34 V before). Note that `XRshift` draws
a steady 5 uA from `vint`, which moves every sample of `offset` by -0.08 to -0.10 mV.

**The output still came back 2.2 dB high.** With the first threshold the clamp held `vint`
0.39 V above `vrep` (`late_vdrain`, tt), and the output was within 1 dB of its full-command
level 135 ns after the supply was back at 95 %, against more than 500 ns with no clamp. It
still peaked 2.18 dB above that level, because the loop's full-command point is only about
60 mV under the longest duty. On the way down the output was 1.8 dB high with `vint` 0.31 V above
`vrep` and 1.1 dB high at 0.29 V, while the full-command point is 0.27 V. The 50 ns supply ramp is much
faster than the loop, so the excess at the ramp's end is the longest duty's excess whatever
clamp level lies above the range. A clamp that held the excess under 1 dB would sit about 15 mV
above the full-command point, inside the working range and inside the clamp's own mismatch.
With the final threshold `late_vdrain` at tt recovers in 155 ns and peaks 2.23 dB high, with
`vint` held 0.43 V above `vrep`. This is not mended. At ss_cold the bench takes no figure,
because the first cut's loop still rings there and its reference level moves by 0.6 dB within
50 ns at 400 ns.

**A drain-present flag mended the overshoot.** `drain_sense` compares `vdrain` with the
threshold of a long 1 um by 4 um NMOS against an always-on 1 to 2 uA PMOS, and gates the
integrator's `run` with the result, so the loop is held in reset while the drain supply is
absent and keys on from below when it returns. The trip point is 0.38 to 0.44 V at the four
corners and 0.32 to 0.49 V at the crossings of the ranges (DC sweeps of the cell alone), well
under the 0.75 V drain supply. `late_vdrain` at tt now recovers in 101 ns and peaks 0.43 dB above
the full-command level, against 269 ns and 2.95 dB with the clamp alone (`signoff sim
signoff/ranpulse.toml late_vdrain --corner tt`, before the latch pair's faster clear), and at
ss_cold, with it, 94 ns and 0.38 dB. The first version inverted the flag once too
often and held the loop in reset with the supply present, which the same bench showed as no
output at all.

## Command input

**Zero command leaked 33 nA into the summing node.** The single-stage OTA ran its output into
triode to cut the source follower off, lost its gain there, and settled 9 mV above zero at the
resistor. Through the integrator's 100 kohm that is a 3 mV offset at the detector input. A thick
oxide follower cured the leak but needed 1.35 V of gate at full command. The fix has three parts:
the command is halved by a matched rppd divider, a second gain stage pulls the follower's gate to
ground, and the first stage is degenerated. The leak is now 6 nA (`offset`, 0.7 mV nominal).

**The two-stage OTA oscillated.** With 90 kohm at the source node, the input device's 0.3 pF of
gate made a pole at 6 MHz inside the crossover. The source resistor is now 22.5 kohm, with a 1/8
output mirror, which puts that pole at 24 MHz, and the degenerated input stage crosses over near
9 MHz without giving up slew rate.

**Mismatch could turn the follower on at zero command.** `XMC` is held off at zero command only
by the systematic offset that the second stage gives the first (`XMS` wider than `XML2` at the same
current). With `XMS` four times `XML2` that was about -12 mV at `vhalf`, against 5 mV sigma of
random offset from the 8 um2 load pair, so about one sample in 25 sank 12 to 49 nA into the summing
node and read up to 8.5 mV at the detector input (`offset`, seed 25 on the extracted core). The
load pair is now twice the area and `XMS` eight times `XML2`, which gives about -19 mV against
3.5 mV sigma. The deeper offset also moves the command's zero, so `icomp` was reduced to match
(`detector_transfer`, tt).

**Setting `icomp` again on the typical corner cost the range at ss_cold.** With the deeper
systematic offset the `icomp` diode went from 48 to 60 units, set on `detector_transfer` at tt
(predicted range 15.7 dB, 14.8 dB before). The clean-clone CI run then gave 14.1 dB at ss_hot
but 9.8 dB at ss_cold, where the beta multiplier's reference is lowest and `icomp` fell to
0.104 uA (11.4 mV of offset term, against 13 mV with 48 units). With 48 units and the new
command input the same bench gives 18.1 dB at ss_cold (`signoff sim signoff/ranpulse.toml
detector_transfer --corner ss_cold` on a scratch copy). The predicted range is that steep in the
offset term at the cold corner, so `icomp` must take its shape over temperature from the
detector (design review C4) before it is trimmed again, and the closed-loop benches must be rerun
with it.

## Bias

**Start-up never released.** The first start-up circuit sensed the NMOS gate with an inverter,
but in weak inversion that gate sits at 0.25 V and never tripped it, so the injector kept adding
current and the core ran at three times its design value. The start-up now compares a copy of the
core current with a weak pull-down.

**The start-up stayed on at 1.32 V.** A 0.5 um by 40 um pull-down sank 3.6 uA at ff, -40 C and
1.32 V, which held `su` 0.55 V under `vdd`, so the injector kept adding current. `ibias_int`
read 21.1 uA at ff_passives_wcs instead of 9.7 uA, and more with the higher resistor corner,
because a lower core current left the injector further on. The op-amp's slow bank crossed over
at 115 MHz with 52.5 degrees of margin. At 120 um the pull-down sinks 0.4 to 1.2 uA, `su`
stays within 30 mV of `vdd` and the slow bank has 71.6 degrees there (DC runs of `bias` into a
sink at `vdd`, and `signoff run signoff/opamp_crossing.toml`, revision b6e7c63).

**Core current 56 % high.** With the body tied to ground, the source resistor's drop takes more
than nUT ln K in moderate inversion. The resistor was lengthened in simulation until the core
current came to 4.6 uA.

**icomp from a 1.17 um copy of a 10 um diode.** The narrow-width effect moved the ratio, and its
2.34 um2 device mismatched by about 1.8 %. `icomp` is now a cell of its own, placed with the
integrator: 56 diode and 2 output PMOS units of 2 um by 10 um, fed by a 5 uA copy of the bias
core. Every ratioed mirror in `bias`, `cmd_in` and `icomp` is built from identical units.

**A weak-inversion core made the bias outputs follow their drain voltage.** With the beta
multiplier's NMOS at 0.06 uA/um the 10 uA output read 3.4 times the core current with its drain
at vdd, because drain-induced barrier lowering acts exponentially in weak inversion (exploratory
DC deck). The temperature shape that the detector asks of c also rules the weak-inversion core
out: the best c rises by only about 20 % from -40 to 85 C, where a PTAT current rises 54 %. The
moderate-inversion core was kept. Its drop over the resistor, and with it c, reads 70 mV at
ff_cold, 78 mV at tt and 89 mV at ss_hot, close to the 15.4, 17.1 and 18.4 mV that the detector
asks for.

**c fell 23 % under its best value at ss_cold.** The transfer bench at each corner gives the best
c of the detector alone and the c that `icomp` delivers. With the first ratio (2 of 56 units),
c was 18.5, 19.6, 21.4 and 12.2 mV at tt, ss_hot, ff_cold and ss_cold against best values of
18.3, 20.0, 16.0 and 15.8 mV, and the predicted range at ss_cold was only 9.8 dB
(`detector_transfer`, all corners). The core's drop at ss_cold is 56 mV, 8 % under a PTAT scaling
of tt, and the reference copy loses more, because its drain sits at vdd less the icomp diode's VSG
while the core's diode sits at its own VGS. A cascode that held the copy's drain at the core's
drain voltage made ss_cold worse (c at 0.72 of its best value, exploratory DC deck) and was
dropped. Because the range falls steeply only on the low side of the best c, the ratio was raised
to 2 of 48 units and the command gain by 4 %. c is then 21.5, 22.7, 14.1 and 24.9 mV at tt,
ss_hot, ss_cold and ff_cold against best values of 18.3, 20.0, 15.8 and 16.0 mV, and the
predicted range is 14.8, 14.2, 18.5 and 12.7 dB (`detector_transfer`, all corners). ss_cold holds
its range below the best c because the command input's own offset near zero command adds to it.
ff_cold, where c is 56 % over its best value, is the corner with the least range.

**icomp spreads by 2.9 % at one sigma.** Thirty seeded samples at tt give 0.215 uA with a sigma
of 6.3 nA, against 0.5 % for the 1.5 % three-sigma row (`icomp_spread`, tt, 30 samples). The
reference copy `XMOR` and the core diode `XM1` are one 20 um by 2 um unit each in moderate
inversion, so their ratio alone moves by over 1 % at one sigma, and the core current moves with
the pair `XM1` and `XM2`. Reaching 0.5 % takes four or more units in the core diode and in the
copy, with the core current and the PMOS units scaled to match. Until then the share of `icomp`
in the offset is about 1.9 mV at three sigma as a reading of the detector (8.7 % of 21.5 mV).

**The offset bench cannot take icomp as it stands.** With the `icomp` cell on the summing node
the null moves by the designed c of about 21.5 mV, and 5 of 30 samples found no null inside the
sweep (`offset`, tt, 30 samples). The bench keeps `icomp` tied off, so it measures the detector
pair, the integrator and the command input's leak, and the share of `icomp` is taken from
`icomp_spread`.

## PWM generator

**`vint` had no effect on the delay.** The first version stacked a current limiter and the
`vint` device on the line's bias diode, which sits at 0.42 V, so neither had headroom. `vint` now
steals from a separate branch whose remainder is mirrored onto the floor current.

**Four starved stages swallowed the carrier.** At 1 ns of line delay each stage's swing took
longer than half a period, so pulses died inside the line. Eight stages then reached only about
380 ps of excess delay before the floor current ran the line into the same limit with a 48 %
carrier, and above that `vint` the duty fell from 41 % to 16 % (`pwm_sweep`), the fold-back that
the latch pair exists to prevent. The line has twelve stages, and the floor current is one unit.

**The latches took the wrong edge.** Eight stages and one squaring inverter made the copies
inverted, so the latch pair captured the carrier's falling edge. The squaring buffer has two
inverters.

**`pwm` edges were 120 ps late.** A minimum inverter drove the driver's 20 fF of input. The
output buffer is four times wider.

**The latch pair slipped a cycle at the slow corners.** The first latches were static
master-slave flip-flops, and their clear loop (clock to output, two NAND gates, the reset of both
latches and back) took 600 to 750 ps at 1.08 V. With 100 ps of negative excess at rest, or 430 ps
of positive excess at the top, the next edge arrived inside the clear and was lost, so the pair
paired edges of different periods and the duty jumped or folded back (ss_cold and ss_hot, `vint`
swept in exploratory runs). The latches are now single-clock dynamic stages with the data input
tied high, cleared through their inner node by one NOR of the two inner outputs. The loop is less
than half as long, and ss_hot is monotonic. ss_cold still folds back above about 250 ps of excess
delay, which the corner closure must settle.

**The carrier gate cut the longest pulses.** `pwm` is the carrier AND the direct latch AND NOT the
delayed latch, and the direct latch rises one clock-to-output delay after the carrier, so the
longest pulse lost that delay (150 to 300 ps at the slow corners). The carrier term is now the
direct copy stretched by four inverters.

**Duty started 0.3 V above the reset level.** A threshold-referenced `vint` device put the first
pulse near 0.6 V while `vint` rests at `vrep` (0.28 V), so every start and every step from a low
command first slewed the integrator across a dead band for 200 to 500 ns (`step`, first run). The
steal current now comes from a degenerated PMOS pair that compares `vint` with `vrep`, which is a
new port of `pwm_gen`. The duty onset is then set by a ratio of currents, about 60 mV of
excess-delay zero above `vrep`, plus the latch pair's dead zone of about 90 ps at typical.

**A 20 um mirror gave 1.85 times an 8 um one.** Narrow-width effects in the SG13G2 PMOS model moved
the branch currents 26 % off their ratios. Every copy of the floor reference is now built of the
same 4 um fingers.

**The delay-locked unit current was not kept.** A delay lock loop on the direct line was built to
reference the line's unit current to the carrier period, as the review of the first cut asks
(C1, C10). It is described here with the failures met on the way. It was dropped because the
loop did not hold at every corner, and the switched-capacitor reference below took its place.

The line's unit current is now set by a delay lock loop on the direct line. The direct copy's
rising edge is held about half a pump window (some 60 ps at tt) after the carrier's next rising
edge, so the direct delay is one period plus that offset at every corner. The unit gate `vu`
sits on 1 pF. A window of five gate delays after each carrier rising edge steers 12.5 uA onto
`vu` when `dir` is still low (line slow) and off it when `dir` is already high (line fast). The
floor, steerable and steal-tail branches are copies of a PMOS diode fed from `vu`, so every
branch of the delayed line scales with the locked unit. Without carrier edges there is no window,
so `vu` holds while the carrier is absent, whichever level it stops at.

The carrier-present detector and the ready timer keep the PTAT `ifloor` bias, because the unit
stops with the carrier. `vu` is tied to a preset diode (two `ifloor` references) while the
carrier is absent and the reference is not ready. The ready timer
charges 0.3 pF from `ifloor` while the carrier is present and a weak sink empties it after about
a microsecond without carrier. `run` is released only when `en`, carrier present and ready are all
high, on the direct copy's falling edge, through a clearable edge cell that replaces the first
cut's flip-flop.

**The lock target first sat where the line was no longer starved.** The first loop held the
direct copy's rising edge on the carrier's falling edge, a direct delay of about half a period,
with eight stages. At tt the preset current gave 0.59 ns, and reaching about 0.52 ns needed a
unit current at which the stage's minimum switches and its sink headroom set the delay, not the
current. The excess delay then spanned only 60 ps over the whole `vint` sweep and no pulse came
out (`pwm_sweep` at tt, first cut of the loop). The loop now locks the rising edge to the next
carrier rising edge, a delay of one period, which also makes the lock independent of the
carrier's duty.

**Wide starving devices made the delay follow charge sharing, not current.** Eight-finger
starving devices (to keep headroom at the higher current) put their drain capacitance on the
inner nodes, and when a switch closed that charge moved most of the output edge at once. The
line delay changed by a factor 1.2 for a current ratio of 2.5 (`dev2` at tt). Single-finger
starving devices with the starving devices next to the output went the other way: each stage
waited for the previous stage's whole slow edge, and at the floor current the delayed line
swallowed pulses, so the duty stuck at the whole high phase (`dev3` at tt, 58.6 % at every `vint`
above 250 mV). The line keeps the first cut's stage (four-finger starving devices at the rails,
minimum switches).

**Eight stages did not carry the range.** With two-finger starving devices and eight stages the
locked line delay was about 1.07 ns, but the delayed line swallowed pulses once its stages
passed about 175 ps, which limited the excess delay to about 0.25 ns (27 % duty at the top,
`dev3` at tt).

**Twelve stages could not reach the lock at ss_cold.** With the first cut's twelve stages the
loop locked at tt in about 60 ns, but at ss_cold the unit gate was still rising at 240 ns
(0.64 V to 0.79 V) with the direct edge about 45 ps late, because the line was close to its
unstarved speed; the ready timer had already released `run` at 148 ns (`pwm_sweep` at ss_cold,
twelve stages). Ten stages lock at ss_cold within 60 ns at a unit gate of 0.66 V (`dev4` at
ss_cold).

**The loop ran away at ff_cold.** The window detector reads only whether `dir` is high just
after each carrier rising edge, so it pulls the direct delay to the nearest whole period, and
it is stable at one period only while the preset delay lies between half a period and one and a
half. At ff_cold the preset current (2.5 references) gave a direct delay of about 0.45 ns, the
loop pushed towards zero delay, and `vu` ran to 1.24 V with no pulse at any `vint`
(`pwm_sweep` at ff_cold). The preset was cut to two references, which moves the ff_cold preset
delay to about half a period and the slow corners towards one and a half; the margin is small
at both ends, and a detector with a frequency-acquisition range (a phase-frequency detector
started from the slow end) is the proper fix.

**A floor of 0.3 line units let the delayed line swallow pulses at ss_cold.** With ten stages
and the floor at three tenths of the direct current, the excess delay at ss_cold ran from zero
near vrep to 0.66 ns at 300 mV, after which the delayed line no longer passed pulses and `pwm`
took the whole stretched high phase (69 to 79 % duty), and the duty fell at 250 mV where the
latch pair lost edges (`dev4` at ss_cold). The floor went back to four tenths.

**A weak preset switch left `vu` without a DC path at ss_cold.** The first preset was a
1 Mohm-like long NMOS that the pump could override, so that the loop could lock before ready.
At ss_cold its conductance was so small that gmin stepping, source stepping and the transient
operating point all failed (`pwm_sweep` at ss_cold). The preset is now a normal switch, closed
only while the carrier is absent and the reference is not ready, so the operating point has `vu`
tied to the preset diode and the loop runs freely as soon as the carrier is seen. The pump's
stacked switches got keepers to their current sources for the same reason.

**The lock did not make the line corner-independent, and it ran away at ff_cold.** A starved
stage's delay is not inversely proportional to its current, so a locked direct line still left the
delayed line's excess delay different at each corner: top of range 55.5, 30.5 and 41.1 % and onset
60, 200 and 110 mV at tt, ss_hot and ss_cold (exploratory `pwm_sweep` runs of the locked version). The window
detector only captures when the preset delay lies between half and one and a half periods, and at
ff_cold it was about 0.45 to 0.51 ns, so the unit gate ran to 1.24 V and no pulse came out at any
`vint` (`pwm_sweep`, ff_cold). The ready flag was a timer, not a lock detector, and released `run`
at ff_cold with the loop unlocked. The device count rose from 221 to 226 MOS. A phase-frequency
detector was not tried, because a switched-capacitor reference needs no acquisition range.

**The line's unit current is now a switched-capacitor reference.** `pwm_ref` sinks 20 uA (four
units) from a node `x` that a 50 fF cap_cmim, switched at the carrier, charges back towards `vdd`
once a period. An amplifier servoes `x` to two thirds of `vdd` from an rppd divider, so the unit
is C V f with V a third of `vdd`, and a stage's swing and its current scale together. The sink's
gate is held on 0.4 pF, and a matched copy feeds the PMOS diode whose gate (`unit`) every branch
of the lines and the steal pair copies. Two nodes, each recharged by one switch phase and drained
by 5 uA, see a stopped carrier within about 2 ns. While the carrier is stopped the amplifier's
tail is off and the sink runs into a dummy diode, so the gate holds. At power-up the gate is
tied to a quarter-size diode that carries one `ifloor` unit, and a timer on `ifloor` raises
`ready` after about 19 ns at tt and 30 ns at ss_cold. `run` needs `ready` as well as `en` and
the carrier. The amplifier runs on 5 uA until `ready` and on 0.3 uA after it. Over the four
corners the unit is 4.4 to 5.4 uA, against 3.0 to 6.8 uA for `ifloor`, and it moves less than
0.5 % in the 250 ns after the carrier stops (exploratory transient of the reference with a 150
period carrier burst, all four corners, deck not kept).

**The first hold lost 8 to 23 % of the unit.** The amplifier was first stopped by the
carrier-present detector, which takes about 10 ns. In that time the sink emptied `x`, and the
amplifier slewed the gate down (reference transient, all corners). The reference now has its
own 2 ns activity detector and runs the amplifier on a 0.3 uA tail once ready. The dummy load
was then a switch to a diode, which at ss_cold let the sink's drain fall to 50 mV. The sink left
saturation, its gate took charge from the hold node and the unit fell 16 %. The dummy is now a
PMOS diode in series with a switch from `vdd`, which keeps the sink's drain near `x`.

**The ready timer never fired at ss_cold.** Its always-on bleed was a 0.5 um by 40 um NMOS with
its gate at `vdd`, which sank most of the 2.5 uA charge current. The bleed is now a 60 nA mirror
from the amplifier's bias, so `ready` holds for about 0.7 us without carrier, and the preset
stays off across a short carrier loss.

**The operating point failed at ss_cold with ten generators.** In `en_phase` at ss_cold, gmin
and source stepping and the transient operating point all failed, because with the carrier
static and the amplifier off the sampled node `x` had no DC path. A 200 kohm rppd now ties `x` to
its target, and it also keeps `x` there while the carrier is stopped. Its leak with the
amplifier's few millivolts of offset cut the top of the range at tt from 10.1 to 9.7 % over the
full-command duty, just under the 10 % row (`pwm_sweep`, tt). A PMOS switch that tied `x` to its
target only while the carrier was stopped did not mend the operating point (`en_phase`,
ss_cold), so the resistor stays, and the top of the range at tt needs about 5 ps more of longest
delay.

**The reference took 50 ns to settle.** With 0.5 pF on the gate and a 2.5 uA tail the loop's
crossover was near 8 MHz. The gate now has 0.2 pF besides the gates, and the tail is 5 uA until
`ready`, which puts the crossover near 30 MHz below the sampled node's pole at f/3. The source
resistors of the sink and its copy lift the gate into the amplifier's output range at ff_cold.

**Onset stayed 200 mV above the reset level with the reference in place.** With the first cut's
branch currents on the new unit, exploratory `pwm_sweep` runs gave onsets of 200, 300 and 225 mV
at tt, ss_hot and ss_cold. The direct copy drives more gates than the delayed one, so the excess delay crossed zero
about 90 mV above `vrep`, and pulses under about 120 ps (145 ps at ss_hot) die in the latch pair.
The direct line now runs on 3.25 units instead of 2.5, which moves the whole excess-delay curve
up by about 145 ps.

**The steal never reached its clip at ss_hot.** With `vrep` at 0.35 V and `vdd` at 1.08 V the pair's
tails run out of headroom near the top of the range, so the steal stopped at 78 to 87 % of the
tail current and the line stayed 0.2 units above its floor. The top of the range was 31 to 37 %
(exploratory `pwm_sweep` runs at ss_hot). The steerable branch is gone: what the `vint` side of the pair carries is
mirrored onto the floor, so the floor is reached when that side cuts off, whatever the tails do.

**The mirror lagged the staircase near cut-off.** With 1 um by 2 um fingers and 8 um PMOS
diodes, the current added to the floor took tens of nanoseconds to fall below 1 uA, and the
excess delay still rose at the last 4 ns step (exploratory `pwm_sweep` runs). The mirror now uses 1 um by 1 um NMOS fingers and
2 um PMOS devices.

**The corners still spread the duty curve.** The carrier reference holds the line's delay per
unit of current to a few percent at tt, ss_hot and ss_cold, but at ff_cold the same line current
gives about 1.3 times the excess delay. The steal pair's transconductance also moves, because
about 40 % of its 31 kohm comes from 2/gm, which is PTAT, and the rest from rppd. The slope is
147, 172, 268 and 110 %/V at tt, ss_cold, ff_cold and ss_hot, and the onset 80, 70, 30 and
130 mV (`pwm_sweep` at tt, and its deck run by hand with each corner's model sections). tt and ss_cold meet every PWM row. ff_cold gives pulses at the reset level
and ss_hot tops out at 39.7 %, so a centred curve misses at both ends. The next step is a steal
transconductance that does not move with temperature or rppd, for example a switched-capacitor
degeneration on the same carrier, and a look at why the line is slower per unit current at
ff_cold. The README lists every figure.

**The whole CI run found the line folding back at ss_cold.** On the committed netlist (with the
reference's 200 kohm DC path) `pwm_sweep` in the clean-clone CI gave a very different curve at the
slow corners than the hand runs above. At ss_cold the duty rises to 41.6 % at 200 mV above the
reset level and then falls, to zero from 300 to 450 mV with the 48 % carrier (`duty_fall_pct`
27.6 %), and the slope is 316 %/V. At ss_hot the top of the range is 5.8 % over the full-command
duty and the headroom only 16 ps. The loop itself shows it: `full` at ss_cold still rings about
8.3 dBm at 450 ns, and `step` at ss_hot and ss_cold rings at -8 dB with a period near 250 ns, at
the loop gain that the steep curve gives. The top clamp starts about 230 mV above `vrep` at
ss_cold and gives 2 uA at 290 mV, inside the fold, so a loop saturated at ss_cold can come back on
the falling part of the curve. The cause of
the fold (the delayed edge reaching past the next direct edge while the latch pair reads no
loss, or the reference leaving its range) is not found yet, and `pwm_sweep` at ss_cold is the run
to start from.

**`en_phase` lost its operating point at ss_cold again.** After `bias` gained its clamp output,
which the testbench ties to `vdd`, the ten-generator deck at ss_cold fails gmin stepping, source
stepping and the transient operating point, with the carrier static at zero (clean-clone CI of
revision bc44220). More gmin and source steps and more iterations (`itl1=500 gminsteps=50
srcsteps=50`) did not help (`signoff sim signoff/ranpulse.toml en_phase --corner ss_cold` on a
scratch copy). Starting without an operating point (`uic`) is not a cure, because the bias cells
would then have to start up within the 55 ns run. The row stays listed until the reference's
sampled node gets a DC path that converges with every bias.

## Closed loop

**Fast mode rang.** With C_fast = 0.5 pF the first `step` run at tt overshot by 15.6 % and took
328 ns to settle to 2 %, a damping near 0.5. C_fast = 1.5 pF removed the overshoot but left the
loop so slow near full command, where the duty curve and the stage both flatten, that `full` had
not settled by 600 ns. C_fast = 1 pF (slow bank 4 pF) gives 3.4 % overshoot and 204 ns (`step`,
tt).

**The output ratio of the step came out 4.6 dB instead of 6 dB.** With `icomp` at 0.23 uA the
-8 dB output sat too high against the -2 dB one, because over this span the detector reads about
as A^1.67. For a 6 dB ratio the offset c must be about 0.54 of the command term at -8 dB.
`icomp` is now 0.5 uA and the command gain 20 % higher, which keeps the full-command level near
9 dBm. The ratio is 5.92 dB (`step`, tt).

**The command input took 150 ns to wake from zero.** With `vcmd` at 0 V the OTA cuts its
follower off, and its second stage slews back. The testbenches apply the command from the start,
as a transceiver would before enable.

**Start-up crosses a dead band.** From reset, `vint` must climb from `vrep` through the latch
pair's and the driver's dead zones (about 150 ps of excess delay together, some 170 mV of `vint`
at tt) at (i_cmd - i_comp)/C, about 0.35 V/us at -8 dB, before any output appears. At -8 dB
the first output comes about 450 ns after enable, so the `step` testbench holds -8 dB for 800 ns
before the step.

**The driver supply stalled the solver.** At ss_hot the default tolerance stopped the transient
with "timestep too small" on the driver's ideal supply source, at a carrier edge. A tighter
`reltol` got through at twice the run time. The testbenches now feed each supply through 0.1 to
0.5 ohm with a decoupling capacitor, and the default tolerance runs clean.

**One moving level voided every figure of `events`.** At ff_cold the ring of the loop still moves
the output 0.072 dB in the 50 ns before the carrier stops (0.044 dB with the bias start-up's
former pull-down), and the post then printed nothing. It now leaves out only the output level and
the two overshoots, which are taken against that level, and still reports the output while `en`
is low, the rise of `vint` without carrier and the drain peak after the restart
(`signoff sim signoff/ranpulse.toml events --corner ff_cold`, revision b6e7c63).

## Offset budget

Each contributor was run alone with mismatch: every other device carries `mm_ok=0`, and the
`offset` bench runs 30 seeded samples at tt (scratch configurations, one per contributor). The
whole bench gives a mean of 0.66 mV and 4.06 mV at three sigma about it, with `icomp` tied off.

| Contributor | Sigma (mV) |
|---|---|
| Detector followers `XMmain`, `XMrep` | 0.77 |
| Detector bleed, low-pass and gate resistors | 0.10 |
| Integrator input pair `XMinn`, `XMinp` | 0.49 |
| Integrator load, cascodes, `XRcasc`, `XRmatch`, `XRin` | 1.04 |
| Integrator clamp, reset and bank switches | 0.005 |
| Command input at zero command (its leak also sets most of the mean) | 0.54 |
| All of the above together | 1.16 |
| `icomp`, 0.43 % of its 14.3 mV as a reading (from `icomp_spread`) | about 0.06 |

The integrator load is the largest share. The `icomp` share was about 0.6 mV with its first cell
(2.9 % of 21.5 mV) and is about 0.06 mV with its own reference, so it adds less than 0.01 mV to
the three-sigma figure.

## Layout

**Extraction multiplied the device count.** Magic extracts a multi-finger device as one device per
finger, so the drawn integrator came back with 184 MOS devices instead of 33, and every closed-loop
testbench would have spent most of its time on them. `ranpulse/extracted.py` joins fingers that
share model, gate, body, length and diffusion nets into one device with the summed width, finger
count and junctions. It keeps every capacitor and resistor of the extraction, and the merged netlist
is the one that `signoff` checks against the schematic and simulates (28 devices).

**Latch-up spacing in the output load.** The 60-finger load (54 um) left its middle more than 20 um
from a well tie (LU.a, KLayout's full deck). The load is drawn as two halves with a tie between them.

**Gate contacts on a minimum device.** A single contact left of the centre of a 0.6 um gate bar
made a 0.11 um notch where the Metal1 stub met the bar (M1.a). The contacts are centred on the bar.

## PWM generator at the cold corners

**The latch pair locked at zero at ss_cold.** Above about 250 mV the excess delay passed 500 ps,
and the delayed latch's clock-to-output (about 110 ps), the clear NOR (35 ps) and the clear of
both latches (about 210 ps) left the direct latch's node y too little time to precharge through three
series PMOS before the next direct edge. That edge was lost, the delayed latch then set first in
every period, and `pwm` stayed low from 300 to 450 mV (`duty_fall_pct` 27.6 %, `pwm_sweep`,
ss_cold). Three changes fix it. The arm input now goes into the clear gate, an OAI that holds the
clear while the pair is not armed, so y precharges through two series PMOS, and the latch, clear
and output gates are wider. The direct line runs on 2.25 units instead of 3.25, which takes about
100 ps off every excess delay. The delayed latch's term reaches the output gate through three
inverters instead of one, which widens every pulse by about the same time, so the top of the range
holds. At ss_cold the longest excess delay is now 508 ps against 453 ps of clear and recovery, a
headroom of 40 ps, and no edge is lost (`pwm_sweep`, ss_cold).

**The steal pair's degeneration moved the wrong way at ss_cold.** About 40 % of the pair's
resistance is 2/gm, which falls at -40 C, and the line is slower per unit of current at the cold
corners, so the slope at ss_cold was 249 %/V. `XRD` is now rhigh. Its wcs sheet and its negative
temperature coefficient together put it at 1.45 times its typical value at ss_cold, while at tt,
ss_hot and ff_cold it stays within a few percent of the rppd it replaces. The slope at ss_cold is
211 %/V (`pwm_sweep`, ss_cold). ff_cold still reads 219 %/V, because there the current-dependent part of the
line's delay, times the current, is about 1.27 times the typical value (a line of twelve stages on ideal bias currents
scaled with `vdd`, scratch deck, all four corners), and no resistor in the kit moves that way at
ff_cold.

**The steal mirror lags the staircase.** After a step of `vint` from 50 mV under `vrep` to 100 mV
above it, the excess delay at ss_cold read 75, 142, 177, 194 and 203 ps at 4 ns intervals and
settled near 211 ps (scratch copy of the `pwm_sweep` deck). A 4 ns step therefore reads a curve
that lags its DC shape, and the first pulses at ss_cold come at 40 mV, where the DC curve would
give them earlier still.

**`en_phase` now finds its operating point at ss_cold.** The same deck at ss_cold fails gmin and
source stepping with the direct branch at 3.25 units and converges with it at 2.25 units, with
every other device as before (transient operating point only, scratch copies of the `en_phase`
deck). Why the larger direct current stopped the solver was not found. `en_phase` reads 0 % at
ss_cold with the committed netlist.

**The clamp sits 26 to 150 mV above the range.** On this revision `clamp_sweep` gives the full
steal at 286, 316, 206 and 268 mV and the clamp's start (0.1 uA) at 362, 384, 232 and 418 mV at
tt, ss_hot, ss_cold and ff_cold. The start follows the PTAT bias copy through `XRshift`, while the
range follows the carrier, so a single `XRshift` cannot put the start just above the range at
every corner. `XRshift` is unchanged.

| Corner | Slope (%/V) | Onset (mV) | Duty at reset (%) | Top margin (%) | Longest delay (ps) | Headroom (ps) |
|---|---|---|---|---|---|---|
| tt | 139.6 | 60 | 0 | 9.93 | 418 | 290 |
| ss_hot | 131.6 | 60 | 0 | 9.69 | 394 | 150 |
| ss_cold | 211.3 | 40 | 12.0 | 18.8 | 508 | 40 |
| ff_cold | 219.4 | 60 | 0 | 16.4 | 519 | 285 |

The table is from `signoff sim signoff/ranpulse.toml pwm_sweep --corner CORNER` on this revision.
ss_cold also shows a 0.1 % fall of duty at the top of the 48 % carrier, where the pulse reaches
the end of the stretched carrier window. Still open are the slope at both cold corners, the onset
and the duty at reset at ss_cold, and the top margin at tt and ss_hot, 0.07 and 0.31 points short.

## Compensation current reference

`icomp` takes its 3.4 uA reference from a beta multiplier of its own in `bias`, which replaces the
5 uA copy `XMOR` of the bias core. The core and its outputs are unchanged. The pair `XMCA`,
`XMCB` (K = 8) runs near weak inversion with its well at vdd, so the drop over its resistor is
close to UT ln 8. The resistor is 2.5 kohm of rppd in series with 7.2 kohm of rsil. Because c is
`icomp` times the rppd input resistor, an rppd resistor alone would make c PTAT, and the rsil share
with its higher temperature coefficient flattens it. The rsil length sets c at ss_cold.

| Corner | c | Predicted range | Full-command level |
|---|---|---|---|
| tt | 14.27 mV | 17.12 dB | 10.30 dBm |
| ss_hot | 14.05 mV | 15.78 dB | 9.85 dBm |
| ss_cold | 12.67 mV | 19.05 dB | 9.01 dBm |
| ff_cold | 14.47 mV | 16.79 dB | 10.51 dBm |

The table comes from `signoff sim signoff/ranpulse.toml detector_transfer --corner CORNER`.
`icomp` spreads by 0.39 % at one sigma (`icomp_spread`, tt, 30 samples). As a reading that is
about 0.06 mV, where the offset budget above still counts 0.6 mV for the old cell. Taken one group
at a time in an exploratory DC deck, the NMOS mirror is the largest share (0.28 %), then the
`icomp` mirror (0.14 %), the pair (0.11 %) and the resistors (0.05 %).

The other bias outputs read the same before and after, to the digits shown (exploratory DC deck of
`bias`, `icomp` and `cmd_in` with the outputs at vdd and `cmd_in` at full command):

| Corner | ibias_int | ifloor, iclamp | vbias | i_cmd at full command |
|---|---|---|---|---|
| tt | 11.875 uA | 5.937 uA | 487.1 mV | 2.125 uA |
| ss_hot | 11.466 uA | 5.733 uA | 521.9 mV | 1.855 uA |
| ss_cold | 7.686 uA | 3.843 uA | 494.8 mV | 1.871 uA |
| ff_cold | 15.193 uA | 7.597 uA | 472.7 mV | 2.401 uA |

**The full-command level leaves c a window of 0.25 mV at ss_cold.** With c swept in the
prediction on the detector table of each corner, the range jumps from under 12 dB to about 19 dB
once c passes a threshold, then falls slowly. At ss_cold the threshold is 12.6 mV, and above
12.85 mV the full-command level drops under 9 dBm, because c is subtracted from the full-command
reading. c is therefore set at 12.7 mV there. The thresholds are 13.2 mV at tt, 11.4 mV at ss_hot
and 11.0 mV at ff_cold, and the range stays above 15 dB up to 19.0, 15.0 and 18.0 mV. The detector
thus asks for a c that rises by about 10 % from ss_cold to tt and no further to ss_hot, which is
flatter than PTAT. Only a larger full-scale command current would widen the window at ss_cold.

**A PTAT c missed 15 dB at ss_hot.** With an rppd resistor alone, c read 16.6, 19.3, 12.7 and
13.4 mV at tt, ss_hot, ss_cold and ff_cold, and the predicted range at ss_hot was 13.7 dB
(`detector_transfer` at tt and ss_cold, the other corners from the exploratory DC deck on their
detector tables). About three quarters of the resistor is now rsil.

**Long NMOS units slowed the start of the reference.** The first cut ran at 2 uA with NMOS units
of 2 um by 80 um and then 160 um, which met the spread, but `icomp` came within 2 % of its final
value only 12 to 25 us after a 1 us supply ramp at tt, because the loop's NMOS gates charged
through a small gm. Units of 2 um by 40 um at 2 uA settled faster but spread by 0.5 % (exploratory DC deck on the same 30 seeds). The core
now runs at 6.9 uA, which keeps the 40 um units in strong inversion, and `icomp` comes within 2 %
6.2 to 11.6 us after the supply reaches 95 % of a 1 us ramp (exploratory transient deck, all
four corners). The rest is shared by the loop and the slew of the 96-unit `icomp` diode from vdd.
This is over the 5 us that the specification gives the bias reference. `startup` now reads the
`icomp` output of each copy as well and reports `settle_icomp_us`, and `settle_us` is the worst of
all the currents it reads. With a 100 us ramp `icomp` has settled by the time the supply reaches
95 %.

**The icomp diode gate settles slowly on its own.** The 96-unit diode has 58 pF of gate and 45 uS
of transconductance at tt, a time constant of 1.3 us, and this is the same for every mirror built
from these units at this current density. It has to fall about 0.45 V from vdd at the reference
current. A slew aid now sits in `icomp`. The diode closes through a 300 kohm rhigh resistor
`XRs`, which carries no current once settled. While the reference exceeds the diode current, the
drop across `XRs` turns the pull-down `XMH` on. `XMK` clamps the drop in the other direction. A
larger resistor or a stronger pull-down made the gate undershoot at tt, and the undershoot then
decays with the native time constant. A smaller resistor limits the slew at ss_cold and ss_hot,
where the gate sits low.

**The icomp core was left to creep after the start-up let go.** The injector `XMCI` was off once
`XMCS` outran the always-on pull-down `XMCD`, about 1 uA, so at ss_hot the core was released far
below its current and crept the rest of the way for several us. `XMCT`, two NMOS units, now holds
`csu` low until the core carries about half its current, `XMCJ` slews `cp` with the injector, and
`XMCI` is shorter. A stronger injector made the core overshoot at tt, which the `icomp` gate then
follows.

With both changes `icomp` comes within 2 % between 2.8 and 5.3 us after the supply reaches 95 % of
the 1 us ramp, where it took 8.5 us at tt before. The table comes from `signoff sim signoff/ranpulse.toml startup --corner CORNER`.

| Corner | settle_icomp_us | settle_fast_us | settle_slow_us |
|---|---|---|---|
| tt | 5.32 us | 0.11 us | 2.30 us |
| ss_hot | 5.34 us | 0.11 us | 2.33 us |
| ss_cold | 2.81 us | 0.13 us | 2.83 us |
| ff_cold | 4.88 us | 0.26 us | 4.59 us |

The aid draws only leakage once settled. In an exploratory DC deck of `bias` and `icomp`, the
`icomp` output moved by 0.03 % at most over the four corners, about 0.005 mV of c. `icomp` spreads
by 0.40 % at one sigma (`icomp_spread`, tt, 30 samples). `detector_transfer` reads c at 14.27, 14.05, 12.67
and 14.47 mV at tt, ss_hot, ss_cold and ff_cold, with the ranges and full-command levels of the
table above, which is the same as before to the digits shown.

This was still over the 5 us at tt and ss_hot, because of the 1.3 us time constant of the diode
after the core's overshoot at tt and after the slew at ss_hot. The `icomp` units are now 30 um
long instead of 40 um, which cuts that time constant by about a third. `icomp` then settles
within 4.21, 3.09, 4.39 and 3.69 us at tt, ss_hot, ss_cold and ff_cold (`startup`), the spread is
0.43 % (`icomp_spread`, tt, 30 samples), and 20 um units gave 0.50 %, at the row's limit.

**The full-command prediction fell to 8.98 dBm at ss_cold.** With the 30 um units c read 12.70 mV
there, and the shorter `detector_transfer` run reads the level about 0.015 dB lower, so the
prediction at ss_cold came to 8.98 dBm against 9. The command gain is now 2 % higher (`XRc` of
`cmd_in` 17.75 kohm instead of 18.1 kohm), which gives 10.42, 9.96, 9.13 and 10.64 dBm and
predicted ranges of 17.19, 15.83, 19.13 and 16.88 dB at tt, ss_hot, ss_cold and ff_cold
(`signoff sim signoff/ranpulse.toml detector_transfer --corner CORNER`). The ss_cold window for c
stays narrow, and the command gain is the way to widen it.

**The step ratio at tt came out 0.55 dB short.** With c at 14.3 mV at tt, set for the range and
for the full-command level at ss_cold, the -8 to -2 dB step gave a ratio of 5.45 dB (`step`, tt,
clean-clone CI of the revision with this reference), against at most 0.5 dB of error at tt. The
static transfer predicted from that run's `detector_transfer` tables gives the same, 0.57 dB, and
shows what c each figure asks for:

| c at the corner | 12.9 mV | 14.3 mV (tt now) | 15.0 mV | 16.6 mV | 18.0 mV |
|---|---|---|---|---|---|
| Ratio error at tt | 0.63 dB | 0.57 dB | 0.54 dB | 0.46 dB | 0.40 dB |
| Full-command level at ss_cold | 9.12 dBm | | 9.04 dBm | 8.98 dBm | 8.93 dBm |

The step row wants c near 17 to 18 mV at tt, and the full-command level at ss_cold wants c under
about 15.5 mV there, while the range at ss_cold needs at least 12.6 mV. A c that rises by about
20 % from -40 C to 27 C meets all three, which is close to the PTAT shape of an rppd resistor
alone (16.6 mV at tt and 12.7 mV at ss_cold, see above) scaled up by about 5 %.

The same prediction over the four corners' tables showed that the full-command level at ss_cold
falls only 0.04 dB a millivolt of c, so a uniform increase of c serves as well, as long as that
level stays at 9 dBm. `icomp` now has five output units instead of four, 25 % more current with
the same reference. `detector_transfer` then reads c at 17.88, 17.60, 15.87 and 18.14 mV, a
predicted range of 15.57, 14.39, 17.22 and 15.09 dB and a full-command level of 10.29, 9.83, 9.01
and 10.51 dBm at tt, ss_hot, ss_cold and ff_cold. The range at ss_hot is now under its 15 dB
stretch. `step` at tt gives a ratio of 5.60 dB, an error of 0.40 dB, with 210 ns of settling
(`signoff sim signoff/ranpulse.toml step --corner tt`), and `icomp_spread` 0.37 %.

**The closed-loop decks lost their operating point at ss_cold.** After the icomp reference joined
`bias`, `full`, `step` and `late_vdrain` at ss_cold stopped before the transient: dynamic and
true gmin stepping and source stepping failed, and every node went to NaN (clean-clone CI of the
revision with this reference). The same decks ran at ss_cold with the former `bias` and `icomp`
(`full` read 8.34 dBm, 35.9 % and a key-on of 114 ns, and `late_vdrain` 94 ns and 0.38 dB, on
scratch copies with the faster latch pair). An operating point of the `full` deck alone at ss_cold
(`op` in place of `tran`, from the CI's run folder) fails with the committed cells and with the
former `icomp` on the new `bias`, and converges with the former `bias` and the new `icomp`, and
with the new `bias` when `icomp` has no slew aid. The same op-only run also converges
without the start-up's slew device `XMCJ`, whose well was tied to `cp`, and with its well at vdd.
`XMCJ` now has its well at vdd. It is off once the reference runs, so only the start-up moves:
`startup` reads 4.30, 2.74, 4.50 and 4.59 us at tt, ss_hot, ss_cold and ff_cold. `full` at ss_cold
then reads 8.44 dBm, 36.2 % and a key-on of 113 ns (`signoff sim signoff/ranpulse.toml full
--corner ss_cold`). The operating points of `full`, `step`, `events` and `late_vdrain` at their
other CI corners converge as well (op-only runs), and those of `step` and `en_phase` at ss_cold
converge in the transient's own operating point, though not in a bare `op`, so the solver's
margin there stays small.

## Compensation current layout

The `icomp` mirror is drawn as 15 rows of seven 2 um by 30 um units, with a dummy unit at each
end of every row and at the four corner positions. The five output units sit at the centre and at
four points symmetric about it, so the diode and the output share one centroid. A well tie is
placed beside every unit to keep each 30 um channel within 20 um of a tie (LU.a), and every row
reserves room for three tracks, so the rows keep one pitch. The slew aid is placed in one row below
the array: `XRs` in four 23 um segments, then `XMH` and `XMK`, each in a well on its own bulk with
a substrate tie between the two wells. The block is 316.5 um by 161.9 um.

| Figure at tt | Schematic | Extracted |
|---|---|---|
| `icomp_spread`, sigma over mean of 30 samples | 0.00367 | 0.00366 |
| `icomp_spread`, mean output | 0.1787 uA | 0.1789 uA |
| `startup`, `settle_us` | 4.32 us | 4.12 us |
| `icomp_alone`, sigma over mean of 30 samples, ideal 3.4 uA reference | | 0.00179 |

The first three rows come from `signoff sim signoff/ranpulse.toml icomp_spread --corner tt
--samples 30` and `signoff sim signoff/ranpulse.toml startup --corner tt`, with `--schematic` for
the schematic column, and the last from `signoff run signoff/icomp.toml`. The extracted block
settles 0.2 us sooner because 1.26 pF of wiring couples the diode gate to vdd and lifts it with
the supply ramp. With the extracted capacitors of `icomp` taken out of the run's netlist, the same
`startup` deck read 4.30 us. The extraction puts 117 fF on `icomp`, most of it to `iref_comp`,
against the 10 fF estimate of the schematic.

**LVS refuses the wire-load estimate.** `Cwire_icomp` in the schematic was an ideal capacitor,
which can't be drawn, so the LVS check of `signoff/icomp.toml` failed on it. The line is removed,
because the extracted netlist carries the real wiring.

## Operating point at ss_cold with five icomp units

**The operating point of `step` at ss_cold failed again.** With five `icomp` output units, gmin
stepping, source stepping and the transient's own operating point all ended in NaN (`signoff sim
signoff/ranpulse.toml step --corner ss_cold`), and a bare `op` of the same deck failed with four
units too. At -40 C some nodes are held by leakage alone while the carrier is stopped, for
example the tail of the line reference's servo, whose two switches are off, and the inner nodes
of stacked gates. The closed-loop decks and `en_phase` now shunt every node to ground through
100 Gohm (`.option rshunt=1e11`). Op-only runs of `full`, `step`, `late_vdrain`, `events` and
`en_phase` at ss_cold then converge in dynamic gmin stepping. In an op-only run of `step` at tt
the shunt moved the summing node by 18 uV and the detector tap by 21 uV, and only nodes held by
leakage (the servo's load and tail, inner nodes of logic gates) by more than 1 mV.

## Crossings of the carrier-referenced line

**The command input leaves regulation at ff_hot_low.** At fast transistors, 85 C and 1.08 V the
OTA of `cmd_in` holds the source of `XMC` 94 mV under `vcmd / 2` at full command and sinks
0.11 uA at zero command. The first stage's output stops near 50 mV, where the mirror device
enters triode, and the second-stage NMOS `XMS`, eight times the mirror's width, still conducts
there at that corner, so the output stage cannot rise far enough. The predicted range falls to
5.1 dB (`make crossings`, `doc/crossings.md`).

The cause is the first-stage mirror. At 8 um by 2 um, `XML1` needed only 0.19 V of gate
voltage at that corner, and `XMS`, eight times its width at the same current, needed a gate
more than 140 mV lower, so `o2` had no room left. A fix was tried and taken back (see the end
of this section). It made the mirror 4 um by 4 um (the same 16 um2), which lifts `o1` to about
0.28 V at ff_hot_low, and `XMS` four of those units. The larger ratio had also set most of the
command zero at the main corners through the near-triode mirror, so `XRs1` was made 2 kohm
longer than `XRs2` to give back that offset. In DC sweeps of `cmd_in` with the bias block, the
source of `XMC` sits 13.3 mV under `vcmd / 2` at 50 mV of command at tt (13.9 mV before).

A first cut kept eight `XMS` units with `XRs1` only 1.3 kohm longer. It met 12.3 dB at
ff_hot_low, and before `XRs1` was lengthened at all the ss_hot prediction fell to 9.3 dB.
Shifting the recorded command tables in the range calculation showed that the prediction falls
off a cliff once the command zero moves 3 to 6 mV positive of where it was, so that zero must be
kept, not only the regulation.

| Corner | Range before | Range after | Full command current before | After | Prediction after | c |
|---|---|---|---|---|---|---|
| tt | 15.57 dB | 15.94 dB | 2.165 uA | 2.182 uA | 10.36 dBm | 17.88 mV |
| ss_hot | 14.39 dB | 16.00 dB | 1.889 uA | 1.950 uA | 10.08 dBm | 17.60 mV |
| ss_cold | 17.22 dB | 17.47 dB | 1.907 uA | 1.913 uA | 9.04 dBm | 15.87 mV |
| ff_cold | 15.09 dB | 14.78 dB | 2.446 uA | 2.447 uA | 10.51 dBm | 18.14 mV |
| ff_hot_low | 5.09 dB | 15.24 dB | 1.847 uA | 2.447 uA | 11.59 dBm | 19.26 mV |

These come from `signoff sim ... detector_transfer` at each corner (`long/crossings.toml` for
ff_hot_low). The c column does not move, because it is set by `icomp`. The offset row at tt gave
3.84 mV three sigma over its 30 samples (3.76 mV before), and `cmd_ac` met its slope row at all
five corners (-21.4 to -28.9 dB/decade). With the OTA loop opened at the gate of `XMI1` in an AC
run at full command, it crosses over at 3.6 to 6.9 MHz with 55 to 61 degrees of phase margin
over the five corners, against 69 degrees at tt before.

With the fix the command current at zero command was still 0.12 uA at ff_hot_low. This is
leakage, not regulation. The OTA output rests 19 mV above ground there, 13 mV over the source of `XMC`, and
at fast transistors and 85 C `XMC` conducts 0.39 uA at that gate voltage. The NMOS output mirror
then gives about two and a half times its share, because `XMN` is in triode at 22 mV. A longer
`XMC` or output mirror cut this floor by a third to a half in DC sweeps, but the mirror's lower
gain cost full command current at ss_cold and range at ff_hot_low, so neither was kept.

The new mirror cost the OTA loop its phase margin, so the compensation was reworked on its own.
`XCc` became 15 um by 15 um (0.34 pF at tt) and `XRz` 200 um long (51 kohm at tt). The
longer resistor moves the zero further into the left half plane, and the larger capacitor
lowers the crossover by about a tenth. The loop was opened at the gate of `XMI1` as before, in
an AC run of `cmd_in` with the bias block and with the summing node held at 0.3 V.

| Corner | Crossover at 0.6 V | Phase margin at 0.6 V | Crossover at 50 mV | Phase margin at 50 mV |
|---|---|---|---|---|
| tt | 4.44 MHz | 76.4 deg | 1.37 MHz | 86.3 deg |
| ss_hot | 3.29 MHz | 77.7 deg | 0.66 MHz | 90.9 deg |
| ss_cold | 3.80 MHz | 79.4 deg | 1.77 MHz | 85.3 deg |
| ff_cold | 6.49 MHz | 77.7 deg | 2.15 MHz | 86.3 deg |
| ff_hot_low | 4.46 MHz | 71.6 deg | none | none |

The gain margin at full command is 10.4 dB or more. At 50 mV the loop gain is much lower
(23 dB at ss_hot against 47 dB at full command), so the crossover falls under 2 MHz at four
corners. At ff_hot_low the loop does not reach unity gain at 50 mV at all, because the command
is still under its zero there and the source of `XMC` sits at 9 mV instead of 25 mV. At 100 mV
it crosses over at 1.54 MHz with 86.5 degrees. The compensation left every detector_transfer
figure in the table above as it was, the offset row at tt gave 3.84 mV three sigma, and `cmd_ac`
met its slope row at tt, ss_hot, ss_cold and ff_cold (-23.3 to -27.6 dB/decade). The
ff_cold range of 14.78 dB missed the 15 dB stretch row.

**The mended command input cost the step row at tt, so it was taken back.** With the fix and
its compensation, `step` at tt left the -8 dB level 0.16 dB higher than before and still falling
0.10 dB in the 50 ns before the step, so the post gave no value, and the ratio read from the same
waveform is 5.49 dB, an error of 0.51 dB against 0.5 (`signoff sim signoff/ranpulse.toml step
--corner tt`). The command zero moved with the unequal source resistors, and the OTA settles more
slowly at small commands. `cmd_in` is back as it was, and the crossing stays open. A fix must keep
the command current at -8 and -2 dB where it is at tt, not only the full-command current and the
predicted range.

## PWM steal path and the cold-corner slope

The changes below were made and measured on a copy of `pwm_gen` and are not in the design yet,
because the closed-loop benches (`full`, `step`, `events`) have not been run on them and the onset
at ss_hot misses by one step.

**The steal mirror's gain followed the corner.** The NMOS mirror that copied the pair's `vint`
side onto the line had its diode at 0.25 to 0.37 V and its output at 0.4 to 0.9 V. With 1 um
fingers this gave a gain of 1.30 (ss_cold) to 1.76 (ff_cold) at 2 uA instead of 9/8, and more
as the steal side turned off (DC deck of the mirror alone). It also lagged the 4 ns staircase
near cut-off. The slope was 211.3 and 219.4 %/V at ss_cold and ff_cold. In the copy the mirror
is removed. `XMP1` drains into the line diode, and `XMP2` into a copy of that diode, so that both see the
same drain voltage. The tails are 1.5 units each, which puts the line near 2.5 units at `vrep`
as before, `XRD` is 19.4 kohm, and `XMF2` adds about 0.02 unit to the floor. Without that trim the
longest excess delay at ss_cold was 527 ps and the duty fell by 14.7 % at the top of the
staircase (scratch copy of the `pwm_sweep` deck).

**The line is still slower per unit at -40 C.** With ideal bias currents the current-dependent
part of the twelve-stage line's delay is 4.17, 3.55, 4.26 and 5.27 ns uA at tt, ss_hot, ss_cold
and ff_cold, while the reference gives 5.10, 4.44, 4.46 and 5.40 uA per unit (scratch decks of
the line and of `pwm_ref` alone). The delay per unit is therefore 1.19 times its tt value at both
cold corners, which is why they still read the steepest slopes. The cause inside the stage was
not found.

| Corner | Slope (%/V) | Onset (mV) | Duty at reset (%) | Top margin (%) | Longest delay (ps) | Headroom (ps) |
|---|---|---|---|---|---|---|
| tt | 143.2 | 90 | 0 | 10.85 | 428 | 280 |
| ss_hot | 142.9 | 100, 110 (missed) | 0 | 10.80 | 409 | 134 |
| ss_cold | 165.6 | 100 | 0 | 18.55 | 507 | 41 |
| ff_cold | 190.9 | 70 | 0 | 16.62 | 526 | 277 |

The table is from `signoff sim signoff/ranpulse.toml pwm_sweep --corner CORNER` on the copy,
with the arm change below. No duty falls and no edge is lost at any corner. The onset at
ss_hot and ss_cold sits at the 100 mV step. At ss_hot the 52 % carrier reads 0.31 % duty there,
under the 0.5 % that counts as a first pulse, so its onset is 110 mV and the row is missed. Before
the arm change below it read 2.65 % and 100 mV. A larger direct trim moved the onsets down but gave
pulses at the reset level at ff_cold and a fall of duty at ss_cold.

**`en_phase` passed one pulse at ss_cold.** With the steal mirror gone the excess delay at rest at
ss_cold is -46 ps instead of +20 ps. The arm flip-flop, clocked by the direct copy's falling edge,
released the clear only 110 ps before the delayed edge, so the delayed latch's node y was still
precharging and that latch set 257 ps after its edge. The direct latch's first pulse then passed
whole, and every copy read about 0.9 % duty (`signoff sim signoff/ranpulse.toml en_phase --corner
ss_cold`). In the copy the arm flip-flop is clocked by the carrier's falling edge. Clocked from the carrier
buffer's first stage, it released the clear 636 ps before the next delayed edge at rest (scratch
copy of the deck with one generator, ss_cold). The copy takes that edge through an
inverter of its own on the buffered carrier instead, so that the first stage's load is unchanged.
The copy has 277 MOS devices, as before, and `en_phase` reads 0 % on it at ss_cold and ff_cold. It was
not run at tt and ss_hot.

## Compensation current start-up on the drawn block

**The drawn `icomp` settled in 5.24 us at ss_cold.** The clean-clone CI run of revision 6f01837
read `startup` at 4.12, 4.38, 5.24 and 3.95 us (`icomp`, the slowest current at all but ff_cold)
at tt, ss_hot, ss_cold and ff_cold, against 4.51 us at ss_cold on the schematic of the same
revision (`signoff sim signoff/ranpulse.toml startup --corner ss_cold`, with and without
`--schematic`). The extraction adds 1.3 pF from the diode gate to vdd and 0.65 pF on
`iref_comp`, whose node charges through the 300 kohm slew-aid resistor `XRs`. A 400 kohm `XRs`
gave 5.94 us and a pull-down `XMH` twice as wide 5.28 us at ss_cold on the extracted block.
`XRs` is now 200 kohm, which carries no current once settled, so every static figure stays as it
was. `startup` then reads 3.33, 4.22, 4.05 and 4.59 us (the op-amp bias at ff_cold), and 4.64 and
4.59 us at the crossings ss_cold_high and ff_passives_wcs, where `icomp` had taken 5.10 and
5.43 us (`signoff sim signoff/ranpulse.toml startup --corner CORNER`, and `long/crossings.toml`
for the crossings). `icomp_spread` reads 0.37 % as before.
