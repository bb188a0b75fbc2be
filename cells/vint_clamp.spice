* Top clamp of vint

.subckt vint_clamp vint vrep sum ibias vdd vss

* mirror the bias, 5 uA sunk by the bias block
XMbias ibias ibias vdd vdd sg13_lv_pmos w=10u l=4u ng=2 $ two 5 um units, the unit of every PMOS copy here; L 4 um because the threshold scales with the copy
XMtail tail ibias vdd vdd sg13_lv_pmos w=10u l=4u ng=2 $ 5 uA pair tail
XMdead turn ibias vdd vdd sg13_lv_pmos w=10u l=4u ng=2 $ 5 uA, twice the vrep side's share at balance
XMcopy nref ibias vdd vdd sg13_lv_pmos w=10u l=4u ng=2 $ 5 uA into the NMOS diode
XMnref nref nref vss vss sg13_lv_nmos w=10u l=10u ng=2 $ two 5 um units in moderate inversion for matching
XMshift shift nref vss vss sg13_lv_nmos w=10u l=10u ng=2 $ 5 uA through XRshift

* shift vint down by the threshold
* XRshift is the one value to move with the PWM range. At tt the clamp starts (0.1 uA) 0.36 V
* above vrep and gives 2 uA at 0.41 V, just above the steal pair's full steal at 0.34 V. Both
* drops are rppd carrying copies of the same bias, so they track over the corners.
XRshift vint shift vss rppd w=1u l=304u b=0 $ 79 kohm

* compare the shifted vint with vrep
XMpair_int vss shift tail tail sg13_lv_pmos w=10u l=1u ng=2 $ 20 um2, weak inversion at 2.5 uA
XMpair_rep sense vrep tail tail sg13_lv_pmos w=10u l=1u ng=2 $ separate instance matched to XMpair_int

* source into sum only what twice the vrep side takes above the tail
* XMdead holds turn at vdd below the threshold, so XMout sits at zero gate drive (10 to 60 pA)
* and the nanoamperes that an NMOS leaks at zero drive never reach sum.
XMsense sense sense vss vss sg13_lv_nmos w=4u l=4u $ one 4 um unit
XMturn turn sense vss vss sg13_lv_nmos w=8u l=4u ng=2 $ two units, twice XMsense
XMturnp turn turn vdd vdd sg13_lv_pmos w=4u l=1u $ up to 5 uA
XMout sum turn vdd vdd sg13_lv_pmos w=4u l=1u $ same as XMturnp

.ends vint_clamp
