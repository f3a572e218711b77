HAMIC op: DC of the feedback nodes, the input pair's gate current and saturation margins, MEA mode
* x, y and out against vref: the gate current of the input pair (tunnelling through its thin oxide) and
* the pseudo-resistors' well junctions (not in the signed-off netlist: `make well` adds them) flow through
* the pseudo-resistors and shift these nodes (design review R4; second design review, case 2). Gate current of a side: the sum over its four instances.
* Margins: VSD - VDSsat of the tail (design review R8), and the least VDS - VDSsat of the two folding
* sinks' top devices and the two NMOS cascodes.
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
let igxp = igx * 1e12
let igyp = igy * 1e12
echo "x_shift_mv = $&dx"
echo "y_shift_mv = $&dy"
echo "out_shift_mv = $&dout"
echo "ig_pa = $&ig"
echo "gate currents, pA (sign as the model gives it): x side $&igxp, y side $&igyp"
echo "tail_margin_mv = $&mt"
echo "sink_margin_mv = $&ms"
.endc
.end
