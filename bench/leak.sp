HAMIC leak: zero-code DAC output leakage, CC mode, code 0, we held at 0.20 V
* The magnitude of the current into the held working electrode at code 0: the off steering switches, S_CC
* and S_WE's junctions and whatever else reaches we. Stated at ff_hot. The figure goes to leak.txt and
* measure/dc.py prints it only if the operating point was found without the transient fallback.
.include bench/cc_held.sp
* An ideal 1e9 H inductor across the MEA electrode holds mea at the electrode's DC (0.1 V below the bath)
* whatever the off S_MEA's leakage: without it the operating point fell back to ngspice's transient start
* at tt (docs/design-log.md).
Lme  mea meo 1e9
Vcd  code 0 0
Vrst en_rst 0 0
.control
op
let ileak = abs(i(Vwe)) * 1e12
echo "i_pa = $&ileak" > leak.txt
.endc
.end
