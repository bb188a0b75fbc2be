* Command input

.subckt cmd_in vcmd icmd ibias vdd vss

* tail bias, 5 uA sunk by the bias block
XMB ibias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ two 5 um units at 0.5 uA/um, L 1 um for mirror matching
XMT tail ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ 5 uA tail

* halve vcmd, so XMC's gate stays inside the output swing at full command
XRd1 vcmd vhalf vss rppd w=1u l=346u b=0 $ 90 kohm
XRd2 vhalf vss vss rppd w=1u l=346u b=0 $ matched to XRd1

* PMOS input pair, 0 to 0.3 V common mode; 40 um2 each keeps the command offset near 1 mV
XMI1 o1 src s1 tail sg13_lv_pmos w=20u l=2u $ gm/ID near 20 at 2.5 uA
XMI2 o2 vhalf s2 tail sg13_lv_pmos w=20u l=2u $ separate instance matched to XMI1
XRs1 tail s1 vss rppd w=1u l=154u b=0 $ 40 kohm degeneration: a third of the gm for three times the slew at one crossover
XRs2 tail s2 vss rppd w=1u l=154u b=0 $ matched to XRs1
XML1 o1 o1 vss vss sg13_lv_nmos w=8u l=2u $ 16 um2, because this pair sets most of the input offset
XML2 o2 o1 vss vss sg13_lv_nmos w=8u l=2u $ matched to XML1

* second stage, so the first stays balanced while the output cuts XMC off at zero command
XMS out o2 vss vss sg13_lv_nmos w=64u l=2u ng=4 $ eight times XML2 at the same current, which offsets the pair so that XMC is held off at zero command; pulls XMC's gate to ground, where it leaks a few nA
XMSL out ibias vdd vdd sg13_lv_pmos w=5u l=1u $ one unit, 2.5 uA load, swings to 1 V
XCc o2 cz cap_cmim w=14u l=14u $ 0.3 pF Miller, crossover near 4.6 MHz at tt and full command with about 69 degrees of margin
XRz cz out vss rppd w=1u l=77u b=0 $ 20 kohm, moves the zero into the left half plane

* vcmd across the resistor, then an eighth into the summing node
XMC d out src vss sg13_lv_nmos w=16u l=2u $ 16 uA at full command; L 2 um for low leakage
XRc src vss vss rppd w=2u l=135.8u b=0 $ 17.75 kohm, so the gain is vcmd / 142 kohm after the mirror; sets full command near 10.4 dBm and keeps the ss_cold prediction over 9 dBm
XMD d d vdd vdd sg13_lv_pmos w=16u l=2u ng=8 $ eight 2 um units, 16 uA at full command
XMM n1 d vdd vdd sg13_lv_pmos w=2u l=2u $ one unit, an eighth
XMN n1 n1 vss vss sg13_lv_nmos w=8u l=2u $ matched to XMO
XMO icmd n1 vss vss sg13_lv_nmos w=8u l=2u $ weak inversion at 2.3 uA, saturated with the summing node at 0.3 V

Cwire_icmd icmd vss 20f $ wire-load estimate

.ends cmd_in
