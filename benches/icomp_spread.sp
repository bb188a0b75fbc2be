Compensation current under mismatch

* The icomp cell takes its reference from the bias block and sources into a summing node held at 0.3 V.

Vdd vdd 0 {vdd}
Xbias ibias_int ibias_cmd ifloor iref_comp vbias vdd vdd 0 bias
Vint vdd ibias_int 0
Vcmd vdd ibias_cmd 0
Vfloor vdd ifloor 0
Xcomp iref_comp sum vdd 0 icomp
Vsum sum 0 0.3

.control
op
let icomp_ua = 1e6 * vsum#branch
echo "icomp_ua = $&icomp_ua"
.endc

.end
