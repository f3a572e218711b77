HAMIC leak: zero-code DAC output leakage, CC mode, code 0, we held at 0.20 V
* The magnitude of the current into the held working electrode at code 0: the off steering switches, S_CC
* and S_WE's junctions and whatever else reaches we. Stated at ff_hot.
.include bench/cc_held.sp
Vcd  code 0 0
Vrst en_rst 0 0
.control
op
let ileak = abs(i(Vwe)) * 1e12
echo "i_pa = $&ileak"
.endc
.end
