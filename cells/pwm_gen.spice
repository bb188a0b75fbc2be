* PWM generator

* logic gates, minimum length; P twice N from the gm/ID tables (4.3 against 17.7 uA/um at gm/ID 8, L 0.5)
.subckt pwm_gen_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends pwm_gen_inv

* output buffer for the driver's input and its wire
.subckt pwm_gen_buf4 a y vdd vss
XMN y a vss vss sg13_lv_nmos w=2u l=0.13u
XMP y a vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends pwm_gen_buf4

.subckt pwm_gen_nand2 a b y vdd vss
XMNA y a x vss sg13_lv_nmos w=1u l=0.13u
XMNB x b vss vss sg13_lv_nmos w=1u l=0.13u
XMPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends pwm_gen_nand2

.subckt pwm_gen_nand3 a b c y vdd vss
XMNA y a x1 vss sg13_lv_nmos w=1.5u l=0.13u
XMNB x1 b x2 vss sg13_lv_nmos w=1.5u l=0.13u
XMNC x2 c vss vss sg13_lv_nmos w=1.5u l=0.13u
XMPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPC y c vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends pwm_gen_nand3

* output gate into pwm_gen_buf4, twice pwm_gen_nand3, so that the pulse edges stay short at ss_cold
.subckt pwm_gen_out_nand a b c y vdd vss
XMNA y a x1 vss sg13_lv_nmos w=3u l=0.13u $ three in series, each three times a single gate's NMOS
XMNB x1 b x2 vss sg13_lv_nmos w=3u l=0.13u $ as XMNA
XMNC x2 c vss vss sg13_lv_nmos w=3u l=0.13u $ as XMNA
XMPA y a vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the 6 um of buf4's gates alone
XMPB y b vdd vdd sg13_lv_pmos w=2u l=0.13u $ as XMPA
XMPC y c vdd vdd sg13_lv_pmos w=2u l=0.13u $ as XMPA
.ends pwm_gen_out_nand

.subckt pwm_gen_nor2 a b y vdd vss
XMNA y a vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNB y b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPA y a x vdd sg13_lv_pmos w=3u l=0.13u
XMPB x b vdd vdd sg13_lv_pmos w=3u l=0.13u
.ends pwm_gen_nor2

* transmission gate, on while g is high
.subckt pwm_gen_tg a b g gb vdd vss
XMN a g b vss sg13_lv_nmos w=0.5u l=0.13u
XMP a gb b vdd sg13_lv_pmos w=1u l=0.13u
.ends pwm_gen_tg

* rising-edge flip-flop with asynchronous reset (r high, rb its complement)
.subckt pwm_gen_dff d ck r rb q vdd vss
Xckb ck ckb vdd vss pwm_gen_inv
Xin d m1 ckb ck vdd vss pwm_gen_tg
Xm2 m1 rb m2 vdd vss pwm_gen_nand2
Xm2b m2 m2b vdd vss pwm_gen_inv
Xhold m2b m1 ck ckb vdd vss pwm_gen_tg
Xpass m2 s1 ck ckb vdd vss pwm_gen_tg
Xq s1 r q vdd vss pwm_gen_nor2
Xqb q qb vdd vss pwm_gen_inv
Xkeep qb s1 ckb ck vdd vss pwm_gen_tg
.ends pwm_gen_dff

* rising-edge latch (true single-phase clock stage with D high); y is precharged while ck is low,
* ck rising then pulls qb low, and clear discharges y, so that the latch stays clear until the
* next rising edge even when the clear ends with ck still high
.subckt pwm_gen_edge ck clear q qb vdd vss
XMPC yp ck vdd vdd sg13_lv_pmos w=5u l=0.13u $ precharge of y must end within the period less the longest excess delay and the clear loop
XMPR y clear yp vdd sg13_lv_pmos w=5u l=0.13u $ as XMPC, one series device instead of two
XMNR y clear vss vss sg13_lv_nmos w=2u l=0.13u $ clear of y, drives only XMPQ and XMNY
XMPQ qb y vdd vdd sg13_lv_pmos w=4u l=0.13u $ qb rise ends the clear and drives the clear gate and the output inverter
XMNC qb ck nq vss sg13_lv_nmos w=3u l=0.13u $ stacked pull-down, sets the clock-to-output delay
XMNY nq y vss vss sg13_lv_nmos w=3u l=0.13u $ as XMNC
XMN q qb vss vss sg13_lv_nmos w=1u l=0.13u $ output inverter, twice a logic gate for the output gate's load
XMP q qb vdd vdd sg13_lv_pmos w=2u l=0.13u $ P twice N
.ends pwm_gen_edge

* clear of the latch pair: high while both latches are set or the pair is not armed. The series
* PMOS take the qb that falls last next to the output, because the delayed latch closes the loop
.subckt pwm_gen_clear qbd qbl arm clear vdd vss
XMPL clear qbl x vdd sg13_lv_pmos w=6u l=0.13u $ series pull-up, three times the NMOS of each leg for the stack
XMPD x qbd vdd vdd sg13_lv_pmos w=6u l=0.13u $ as XMPL
XMPA clear arm vdd vdd sg13_lv_pmos w=1u l=0.13u $ holds the pair clear while not armed, not timing-critical
XMNA clear arm n vss sg13_lv_nmos w=2u l=0.13u $ series with either qb leg, ends the clear
XMND n qbd vss vss sg13_lv_nmos w=2u l=0.13u $ as XMNA
XMNL n qbl vss vss sg13_lv_nmos w=2u l=0.13u $ as XMNA
.ends pwm_gen_clear

* current-starved inverter; pb and nb set the edge currents
.subckt pwm_gen_starved a y pb nb vdd vss
XMPS p pb vdd vdd sg13_lv_pmos w=4u l=0.5u
XMP y a p vdd sg13_lv_pmos w=1u l=0.13u
XMN y a n vss sg13_lv_nmos w=0.5u l=0.13u
XMNS n nb vss vss sg13_lv_nmos w=2u l=0.5u
.ends pwm_gen_starved

* line of twelve starved stages and a squaring buffer; twelve keep each stage's swing inside a
* half period at the floor current while the whole line reaches past the carrier's high phase
.subckt pwm_gen_line a y pb nb vdd vss
X1 a l1 pb nb vdd vss pwm_gen_starved
X2 l1 l2 pb nb vdd vss pwm_gen_starved
X3 l2 l3 pb nb vdd vss pwm_gen_starved
X4 l3 l4 pb nb vdd vss pwm_gen_starved
X5 l4 l5 pb nb vdd vss pwm_gen_starved
X6 l5 l6 pb nb vdd vss pwm_gen_starved
X7 l6 l7 pb nb vdd vss pwm_gen_starved
X8 l7 l8 pb nb vdd vss pwm_gen_starved
X9 l8 l9 pb nb vdd vss pwm_gen_starved
X10 l9 l10 pb nb vdd vss pwm_gen_starved
X11 l10 l11 pb nb vdd vss pwm_gen_starved
X12 l11 l12 pb nb vdd vss pwm_gen_starved
Xsq l12 l13 vdd vss pwm_gen_inv
Xsq2 l13 y vdd vss pwm_gen_buf4 $ four times a logic gate, because it drives both latch clocks and the carrier window
.ends pwm_gen_line

* edge current mirror: nb diode in, pb out; the stages copy both at four times the diode current
.subckt pwm_gen_edge_bias nb pb vdd vss
XMN pb nb vss vss sg13_lv_nmos w=0.5u l=0.5u
XMP pb pb vdd vdd sg13_lv_pmos w=1u l=0.5u
.ends pwm_gen_edge_bias

.subckt pwm_gen clk_rf vint vrep en ifloor pwm run vdd vss

* floor reference, 5 uA sunk by the bias block; it biases only the carrier-present detector and
* the line reference's amplifier, preset and timer. Every copy is built of the same 4 um fingers,
* because narrow-width effects put a 20 um device 26 % off its ratio to an 8 um one
XMFD ifloor ifloor vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* carrier-referenced unit current for the lines and the steal pair
Xref carrier ifloor unit ready vdd vss pwm_ref

* branch currents in units of the carrier-referenced unit (5 uA at tt): floor 1, direct 2.25,
* pair tails 1 each. The floor sets the longest excess delay, and the direct current sets where
* the excess delay crosses zero, so that the latch pair's dead zone ends 50 to 100 mV above vrep
XMF1 nline unit vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMD ndir unit vdd vdd sg13_lv_pmos w=16u l=1u ng=4 $ two units; three put the longest excess delay at ss_cold past the latch pair's recovery
XMD2 ndir unit vdd vdd sg13_lv_pmos w=2u l=1u $ about 0.25 unit of trim on the zero crossing
XMT1 s1 unit vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMT2 s2 unit vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* vint against vrep: what the vint side of the degenerated pair carries is added to the floor,
* so the line current falls from 2.1 to 2.6 units at vrep to exactly the floor once that side is
* off. The floor then holds even at ss_hot, where the tails run out of headroom near the top of
* the range and a steal from a steerable branch never reached its clip
XRD s1 s2 vss rhigh w=1u l=12u b=0 $ 18 kohm, with 2/gm near 13 kohm about 30 uA/V; rhigh rises to 1.45 times at ss_cold and flattens the steepest corner
XMP1 na vint s1 s1 sg13_lv_pmos w=20u l=0.5u $ weak inversion at 5 uA
XMP2 vss vrep s2 s2 sg13_lv_pmos w=20u l=0.5u $ separate instance matched to XMP1
XMNA na na vss vss sg13_lv_nmos w=8u l=1u ng=8
XMNA2 pr na vss vss sg13_lv_nmos w=9u l=1u ng=9 $ 9 to 8 of 1 um fingers
XMPR pr pr vdd vdd sg13_lv_pmos w=2u l=1u $ small gates, so that the mirror follows a 4 ns step near cut-off
XMPR2 nline pr vdd vdd sg13_lv_pmos w=2u l=1u

* line and direct bias diodes; the stages copy them at four times
XMNL nline nline vss vss sg13_lv_nmos w=0.5u l=0.5u
XMND ndir ndir vss vss sg13_lv_nmos w=0.5u l=0.5u
Xbl nline pline vdd vss pwm_gen_edge_bias
Xbd ndir pdir vdd vss pwm_gen_edge_bias

* carrier buffer
Xb1 clk_rf c1 vdd vss pwm_gen_inv
Xb2 c1 carrier vdd vss pwm_gen_buf4

* direct and delayed copies
Xdir carrier dir pdir ndir vdd vss pwm_gen_line
Xdel carrier del pline nline vdd vss pwm_gen_line
Xdirb dir dirb vdd vss pwm_gen_inv

* edge latch pair; the clear loop (clear gate, y, qb) must close well inside the period left after
* the longest delay, so it runs from the latches' inner qb nodes through one gate
Xqd dir clear qd qbd vdd vss pwm_gen_edge
Xql del clear ql qbl vdd vss pwm_gen_edge
Xclear qbd qbl arm clear vdd vss pwm_gen_clear

* carrier AND direct latch AND NOT delayed latch; the carrier's high phase is stretched by
* about one clock-to-output delay, so that the latch's own delay does not cut the longest pulse.
* The delayed latch's term passes three inverters, which widens every pulse by about the 100 ps
* that the lower direct current takes off the excess delay
Xdd1 dir dd1 vdd vss pwm_gen_inv
Xdd2 dd1 dd2 vdd vss pwm_gen_inv
Xdd3 dd2 dd3 vdd vss pwm_gen_inv
Xdd4 dd3 dd4 vdd vss pwm_gen_inv
Xstretch dir dd4 dd_b vdd vss pwm_gen_nor2
Xstretch2 dd_b dd vdd vss pwm_gen_inv
Xqlb ql ql1 vdd vss pwm_gen_inv
Xqlb2 ql1 ql2 vdd vss pwm_gen_inv
Xqlb3 ql2 qlb vdd vss pwm_gen_inv
Xpand dd qd qlb pwm_b vdd vss pwm_gen_out_nand
Xpout pwm_b pwm vdd vss pwm_gen_buf4

* carrier-present detector: either phase held for about 10 ns lets its node charge past the threshold
XMCP1 cp1 ifloor vdd vdd sg13_lv_pmos w=4u l=1u
XMCN1 cp1 dir vss vss sg13_lv_nmos w=1u l=0.13u
XCP1 vdd cp1 cap_cmim w=6u l=6u
XMCP2 cp2 ifloor vdd vdd sg13_lv_pmos w=4u l=1u
XMCN2 cp2 dirb vss vss sg13_lv_nmos w=1u l=0.13u
XCP2 vdd cp2 cap_cmim w=6u l=6u
Xabsent cp1 cp2 present vdd vss pwm_gen_nor2

* arm on the direct copy's falling edge, clear at once while en is low or the carrier is absent
Xok en present ready ok_b vdd vss pwm_gen_nand3
Xok2 ok_b ok vdd vss pwm_gen_inv
Xarm ok dirb ok_b ok arm vdd vss pwm_gen_dff
Xrun1 arm run_b vdd vss pwm_gen_inv
Xrun2 run_b run vdd vss pwm_gen_inv

* wire-load estimates
Cwire_carrier carrier vss 5f
Cwire_dir dir vss 3f
Cwire_del del vss 3f
Cwire_pwm pwm vss 5f
Cwire_run run vss 10f
Cwire_vint vint vss 10f

.ends pwm_gen
