* hamic_caps: the CCIA input and feedback capacitors of both sides, from one cap_cmim unit.
* Ports: inn x out inp y vref. Cs = 40 units (inn to x, inp to y), Cf = 2 units (out to x, vref to y):
* Cs/Cf = 20 (26 dB) set by a ratio of identical units (A 16-Channel CMOS Reconfigurable Recording
* Unit ..., section 2.3.4: MIM, not MOS, capacitors for a linear, process-tracking ratio; unit
* capacitors for matching). Cs = 200 pF and Cf = 10 pF, ten times the plan's 20 pF / 1 pF: the input
* pair's gate tunnelling current (about 88 pA gross at tt, 377 pA at ff_hot) makes shot noise that
* integrates on x and y as 1/f^2, input-referred as 1/Cs; at 20 pF it alone was 20 uVrms at tt. A larger
* Cf also lets the pseudo-resistor be ten times lower for the same f_hp (docs/design-log.md, item 2).
* Top plate (PLUS) on the high-impedance x and y, bottom plate (and its parasitic) on the driven node.
* Every unit is a separate instance so that each draws its own mismatch. The common-centroid array and
* its dummy ring are drawn in the layout; dummies carry no signal and are not in this netlist.
* Unit: w = l = 57.68 um (0.005 um grid): 1.5 fF/um2 x 3326.98 um2 + 40 aF/um x 230.72 um = 5.000 pF at cap_typ.
* Area: 84 units x 3327 um2 = 0.28 mm2 of cap_cmim before spacing and the dummy ring.
.subckt hamic_caps inn x out inp y vref
* Cs, side x: 40 units, top plate on x, bottom plate on inn (the electrode side)
XCSX1 x inn cap_cmim w=57.68u l=57.68u
XCSX2 x inn cap_cmim w=57.68u l=57.68u
XCSX3 x inn cap_cmim w=57.68u l=57.68u
XCSX4 x inn cap_cmim w=57.68u l=57.68u
XCSX5 x inn cap_cmim w=57.68u l=57.68u
XCSX6 x inn cap_cmim w=57.68u l=57.68u
XCSX7 x inn cap_cmim w=57.68u l=57.68u
XCSX8 x inn cap_cmim w=57.68u l=57.68u
XCSX9 x inn cap_cmim w=57.68u l=57.68u
XCSX10 x inn cap_cmim w=57.68u l=57.68u
XCSX11 x inn cap_cmim w=57.68u l=57.68u
XCSX12 x inn cap_cmim w=57.68u l=57.68u
XCSX13 x inn cap_cmim w=57.68u l=57.68u
XCSX14 x inn cap_cmim w=57.68u l=57.68u
XCSX15 x inn cap_cmim w=57.68u l=57.68u
XCSX16 x inn cap_cmim w=57.68u l=57.68u
XCSX17 x inn cap_cmim w=57.68u l=57.68u
XCSX18 x inn cap_cmim w=57.68u l=57.68u
XCSX19 x inn cap_cmim w=57.68u l=57.68u
XCSX20 x inn cap_cmim w=57.68u l=57.68u
XCSX21 x inn cap_cmim w=57.68u l=57.68u
XCSX22 x inn cap_cmim w=57.68u l=57.68u
XCSX23 x inn cap_cmim w=57.68u l=57.68u
XCSX24 x inn cap_cmim w=57.68u l=57.68u
XCSX25 x inn cap_cmim w=57.68u l=57.68u
XCSX26 x inn cap_cmim w=57.68u l=57.68u
XCSX27 x inn cap_cmim w=57.68u l=57.68u
XCSX28 x inn cap_cmim w=57.68u l=57.68u
XCSX29 x inn cap_cmim w=57.68u l=57.68u
XCSX30 x inn cap_cmim w=57.68u l=57.68u
XCSX31 x inn cap_cmim w=57.68u l=57.68u
XCSX32 x inn cap_cmim w=57.68u l=57.68u
XCSX33 x inn cap_cmim w=57.68u l=57.68u
XCSX34 x inn cap_cmim w=57.68u l=57.68u
XCSX35 x inn cap_cmim w=57.68u l=57.68u
XCSX36 x inn cap_cmim w=57.68u l=57.68u
XCSX37 x inn cap_cmim w=57.68u l=57.68u
XCSX38 x inn cap_cmim w=57.68u l=57.68u
XCSX39 x inn cap_cmim w=57.68u l=57.68u
XCSX40 x inn cap_cmim w=57.68u l=57.68u
* Cf, side x: 2 units, top plate on x, bottom plate on out (the OTA output)
XCFX1 x out cap_cmim w=57.68u l=57.68u
XCFX2 x out cap_cmim w=57.68u l=57.68u
* Cs, side y: 40 units, top plate on y, bottom plate on inp (the reference electrode side)
XCSY1 y inp cap_cmim w=57.68u l=57.68u
XCSY2 y inp cap_cmim w=57.68u l=57.68u
XCSY3 y inp cap_cmim w=57.68u l=57.68u
XCSY4 y inp cap_cmim w=57.68u l=57.68u
XCSY5 y inp cap_cmim w=57.68u l=57.68u
XCSY6 y inp cap_cmim w=57.68u l=57.68u
XCSY7 y inp cap_cmim w=57.68u l=57.68u
XCSY8 y inp cap_cmim w=57.68u l=57.68u
XCSY9 y inp cap_cmim w=57.68u l=57.68u
XCSY10 y inp cap_cmim w=57.68u l=57.68u
XCSY11 y inp cap_cmim w=57.68u l=57.68u
XCSY12 y inp cap_cmim w=57.68u l=57.68u
XCSY13 y inp cap_cmim w=57.68u l=57.68u
XCSY14 y inp cap_cmim w=57.68u l=57.68u
XCSY15 y inp cap_cmim w=57.68u l=57.68u
XCSY16 y inp cap_cmim w=57.68u l=57.68u
XCSY17 y inp cap_cmim w=57.68u l=57.68u
XCSY18 y inp cap_cmim w=57.68u l=57.68u
XCSY19 y inp cap_cmim w=57.68u l=57.68u
XCSY20 y inp cap_cmim w=57.68u l=57.68u
XCSY21 y inp cap_cmim w=57.68u l=57.68u
XCSY22 y inp cap_cmim w=57.68u l=57.68u
XCSY23 y inp cap_cmim w=57.68u l=57.68u
XCSY24 y inp cap_cmim w=57.68u l=57.68u
XCSY25 y inp cap_cmim w=57.68u l=57.68u
XCSY26 y inp cap_cmim w=57.68u l=57.68u
XCSY27 y inp cap_cmim w=57.68u l=57.68u
XCSY28 y inp cap_cmim w=57.68u l=57.68u
XCSY29 y inp cap_cmim w=57.68u l=57.68u
XCSY30 y inp cap_cmim w=57.68u l=57.68u
XCSY31 y inp cap_cmim w=57.68u l=57.68u
XCSY32 y inp cap_cmim w=57.68u l=57.68u
XCSY33 y inp cap_cmim w=57.68u l=57.68u
XCSY34 y inp cap_cmim w=57.68u l=57.68u
XCSY35 y inp cap_cmim w=57.68u l=57.68u
XCSY36 y inp cap_cmim w=57.68u l=57.68u
XCSY37 y inp cap_cmim w=57.68u l=57.68u
XCSY38 y inp cap_cmim w=57.68u l=57.68u
XCSY39 y inp cap_cmim w=57.68u l=57.68u
XCSY40 y inp cap_cmim w=57.68u l=57.68u
* Cf, side y: 2 units, top plate on y, bottom plate on vref
XCFY1 y vref cap_cmim w=57.68u l=57.68u
XCFY2 y vref cap_cmim w=57.68u l=57.68u
.ends hamic_caps
