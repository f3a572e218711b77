HAMIC hamic_tgk: on-resistance of the gate with its keeper off, both ends at 0.2 V (hamic_tgk alone)
* en at vdd; a held at 0.2 V, b at 0.2 V - 1 mV: Ron = 1 mV over the current through the gate. 0.2 V is
* the bath level, where S_CC carries the DAC current from iout to we.
.param vsw = 0.2
Xdut a b en vdd 0 hamic_tgk
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Va a 0 {vsw}
Vb b 0 {vsw - 1m}
.control
set num_threads=1
op
let ron = 1e-3 / abs(i(va)) / 1e3
echo "ron_kohm = $&ron"
.endc
.end
