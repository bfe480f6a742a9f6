divider resistance bench

* SUPPLY
vrail rail 0 {vrail}

* DIVIDER AND ITS LOAD
* An input gate of the comparator's size stands for the comparator, whose
* gate draws no DC current.
xdivider rail 0 vdiv tsk_divider
xinput 0 vdiv 0 0 sg13_lv_nmos w=8u l=2u

.control
save v(rail) v(vdiv) i(vrail)
op
let r_mohm = -v(rail) / i(vrail) / 1e6
let ratio = v(vdiv) / v(rail)
echo "r_mohm = $&r_mohm"
echo "ratio = $&ratio"
.endc
.end
