HAMIC power: supply power, MEA mode, DAC at code 0, from a transient
* The mean vdd current over a transient, iref's 500 nA included (the bench pushes it from vdd). Never from
* a lone operating point (a failed one silently becomes a transient one).
.include bench/mea_pin.sp
.save i(Vdd) v(vdd)
.control
tran 1u 300u
meas tran idd avg i(Vdd) from=100u to=300u
meas tran vdd_v avg v(vdd) from=100u to=300u
let p = -idd * vdd_v * 1e6
echo "p_uw = $&p"
.endc
.end
