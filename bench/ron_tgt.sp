HAMIC hamic_tgt: on-resistance of the T-switch with both ends at 0.2 V (hamic_tgt alone)
* en at vdd; a held at 0.2 V, b at 0.2 V - 1 mV: Ron = 1 mV over the current through the two series
* NMOS. 0.2 V is the bath level, where S_MEA (mea to inn) sits in series with Cs; tie on ref, the bath.
.param vsw = 0.2
Xdut a b en tie vdd 0 hamic_tgt
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vtie tie 0 {vsw}
Va a 0 {vsw}
Vb b 0 {vsw - 1m}
.control
set num_threads=1
op
let ron = 1e-3 / abs(i(va)) / 1e3
echo "ron_kohm = $&ron"
.endc
.end
