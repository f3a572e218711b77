HAMIC op: DC of the feedback nodes, the input pair's gate current and saturation margins, MEA mode
* x, y and out against vref: the gate current of the input pair (tunnelling through its thin oxide) and
* the pseudo-resistors' well junctions (not in the signed-off netlist: `make well` adds them) flow through
* the pseudo-resistors and shift these nodes (design review R4; second design review, case 2). Gate current of a side: the sum over its four instances.
* Margins: VSD - VDSsat of the tail (design review R8), and the least VDS - VDSsat of the two folding
* sinks' top devices and the two NMOS cascodes (design review R17), also printed one by one: the sinks,
* the mirror-side cascode (drain on d1, the load mirror's gate) and the output cascode.
* The figures are written to op.txt and printed by measure/dc.py only when the operating point was found
* without ngspice's transient fallback (design review R9): a fallen-back run prints nothing and fails.
.include bench/mea_pin.sp
.control
op
let vr   = v(xdut.vref)
let dx   = abs(v(xdut.xafe.xch.x) - vr) * 1e3
let dy   = abs(v(xdut.xafe.xch.y) - vr) * 1e3
let dout = abs(v(xdut.xafe.out) - vr) * 1e3
let igx = @n.xdut.xafe.xch.xota.xm1a.nsg13_lv_pmos[ige] + @n.xdut.xafe.xch.xota.xm1b.nsg13_lv_pmos[ige] + @n.xdut.xafe.xch.xota.xm1c.nsg13_lv_pmos[ige] + @n.xdut.xafe.xch.xota.xm1d.nsg13_lv_pmos[ige]
let igy = @n.xdut.xafe.xch.xota.xm2a.nsg13_lv_pmos[ige] + @n.xdut.xafe.xch.xota.xm2b.nsg13_lv_pmos[ige] + @n.xdut.xafe.xch.xota.xm2c.nsg13_lv_pmos[ige] + @n.xdut.xafe.xch.xota.xm2d.nsg13_lv_pmos[ige]
let ig = max(abs(igx), abs(igy)) * 1e12
let mt = (abs(@n.xdut.xafe.xch.xota.xmt.nsg13_lv_pmos[vds]) - abs(@n.xdut.xafe.xch.xota.xmt.nsg13_lv_pmos[vdss])) * 1e3
let m1 = abs(@n.xdut.xafe.xch.xota.xmn1a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xafe.xch.xota.xmn1a.nsg13_lv_nmos[vdss])
let m2 = abs(@n.xdut.xafe.xch.xota.xmn2a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xafe.xch.xota.xmn2a.nsg13_lv_nmos[vdss])
let m3 = abs(@n.xdut.xafe.xch.xota.xmc1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xafe.xch.xota.xmc1.nsg13_lv_nmos[vdss])
let m4 = abs(@n.xdut.xafe.xch.xota.xmc2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xafe.xch.xota.xmc2.nsg13_lv_nmos[vdss])
let ms = min(min(m1, m2), min(m3, m4)) * 1e3
let msink = min(m1, m2) * 1e3
let mcm = m3 * 1e3
let mco = m4 * 1e3
let igxp = igx * 1e12
let igyp = igy * 1e12
echo "gate currents, pA (sign as the model gives it): x side $&igxp, y side $&igyp"
* figures go to op.txt; measure/dc.py prints them only if the operating point was found without the
* transient fallback (design review R9)
echo "x_shift_mv = $&dx" > op.txt
echo "y_shift_mv = $&dy" >> op.txt
echo "out_shift_mv = $&dout" >> op.txt
echo "ig_pa = $&ig" >> op.txt
echo "tail_margin_mv = $&mt" >> op.txt
echo "sink_margin_mv = $&ms" >> op.txt
echo "margin_sinks_mv = $&msink" >> op.txt
echo "margin_casc_mirror_mv = $&mcm" >> op.txt
echo "margin_casc_out_mv = $&mco" >> op.txt
.endc
.end
