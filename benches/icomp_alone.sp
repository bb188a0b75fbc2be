Compensation current from an ideal reference

* The reference is the nominal 3.4 uA of the bias block, so the spread is the mirror's own.

Vdd vdd 0 {vdd}
Iref iref_comp 0 3.4u
Xcomp iref_comp sum vdd 0 icomp
Vsum sum 0 0.3

.control
op
let icomp_ua = 1e6 * vsum#branch
echo "icomp_ua = $&icomp_ua"
.endc

.end
