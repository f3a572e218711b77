HAMIC pr: the pseudo-resistor alone, carrying the input pair's gate current as the channel does
* hamic_pr with its follower sinks' gate line vbpr from hamic_bias (iref 500 nA from vdd, as the channel;
* idac held where the DAC's reference diode holds it, 0.4 V below vdd), b held at vref = 0.50 V. The test
* current is the gate current of hamic_ota's input pair at the cell's own a: the OTA (its schematic,
* biased by the same hamic_bias) follows v(a) at its inp, with its output on inn through the 0 V source
* Vsg, and Ft returns the current out of the inn gate into a. So a sits where the channel's x sits (the
* drop at the corner's own gate current, which falls as a rises) at every corner and temperature, with
* no table.
* For the small-signal r the test current is then frozen: Ft is turned off and Ifix, set to the current
* found, carries it (ac recomputes the same operating point without the gate's own conductance).
* Printed:
*   drop_mv  v(a) - v(b)
*   r_gohm   small-signal resistance at the test current (AC current of 1 A into a at 1 mHz; the
*            cell's few fF of capacitance are negligible there)
*   itest_pa the test current, pA
*   loadk    I/If of limited half k: a half whose PMOS is in weak inversion carries
*            I = If (1 - e^(-V/UT)) with V its drain-source voltage (mk to the next node), so
*            I/If = 1 - e^(-V/UT)
*   ifk_pa   its current limit If = I / (I/If)
*   isink_na the current of a follower sink: a replica of one (four 0.15 um / 10 um NMOS in series on
*            vbpr) beside the cell, its drain held at vg1 (a probe of a device inside the cell reads the
*            schematic only: the extracted netlist renumbers its devices)
* The figures go to pr.txt; measure/dc.py prints them only if the operating point was found without
* ngspice's transient fallback.
Vdd  vdd 0 {vdd}
Iref vdd iref 500n
Vid  idac 0 {vdd-0.4}
Xb   iref vbp vbnc vbpc idac vbpr vdd 0 hamic_bias
Vb   b 0 0.5
Ia   b a dc 0 ac 1
* the gate current of the OTA's inn, at a gate voltage v(a), returned into a (Ft); Ifix holds it for ac
Ein  ginp 0 a 0 1
Xota ginp ginn goo vdd 0 vbp iref vbnc vbpc hamic_ota
Vsg  goo ginn 0
Ft   b a Vsg -1
Ifix b a dc 0
Xdut a b vbpr vdd 0 hamic_pr
Erep rd 0 xdut.vg1 0 1
Vrep rd rd0 0
XMR1 rd0 vbpr rr1 0 sg13_lv_nmos w=0.15u l=10u
XMR2 rr1 vbpr rr2 0 sg13_lv_nmos w=0.15u l=10u
XMR3 rr2 vbpr rr3 0 sg13_lv_nmos w=0.15u l=10u
XMR4 rr3 vbpr 0 0 sg13_lv_nmos w=0.15u l=10u
* thermal voltage from the simulation temperature
But  ut 0 v = 8.617333e-5 * (temper + 273.15)
.control
op
let drop = (v(a) - v(b)) * 1e3
let itst = -i(vsg)
let itpa = itst * 1e12
let ld1 = 1 - exp(-(v(xdut.m1) - v(xdut.m2)) / v(ut))
let ld2 = 1 - exp(-(v(xdut.m2) - v(xdut.m3)) / v(ut))
let ld3 = 1 - exp(-(v(xdut.m3) - v(b)) / v(ut))
let if1 = itst / ld1 * 1e12
let if2 = itst / ld2 * 1e12
let if3 = itst / ld3 * 1e12
echo "drop_mv = $&drop" > pr.txt
echo "load1 = $&ld1" >> pr.txt
echo "load2 = $&ld2" >> pr.txt
echo "load3 = $&ld3" >> pr.txt
echo "if1_pa = $&if1" >> pr.txt
echo "if2_pa = $&if2" >> pr.txt
echo "if3_pa = $&if3" >> pr.txt
let isk = abs(i(vrep)) * 1e9
echo "isink_na = $&isk" >> pr.txt
echo "itest_pa = $&itpa" >> pr.txt
alter ft gain = 0
alter ifix dc = $&itst
ac lin 1 1m 1m
let r = abs(v(a) - v(b)) / 1e9
echo "r_gohm = $&r" >> pr.txt
.endc
.end
