HAMIC hamic_tgt_lk: on-resistance of the minimum T-switch with both ends at 0.2 V (hamic_tgt_lk alone)
* en at vdd; a held at 0.2 V, b at 0.2 V - 1 mV: Ron = 1 mV over the current through the two series
* NMOS. S_TR (inn to the test resistor) and S_TREF (inp to vss) sit at 0 to 0.2 V; tie on vref, 0.5 V.
.param vsw = 0.2
Xdut a b en tie vdd 0 hamic_tgt_lk
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vtie tie 0 0.5
Va a 0 {vsw}
Vb b 0 {vsw - 1m}
.control
set num_threads=1
op
let ron = 1e-3 / abs(i(va)) / 1e3
echo "ron_kohm = $&ron"
.endc
.end
