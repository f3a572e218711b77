* hamic_caps: the CCIA input and feedback capacitors of both sides, from one cap_cmim unit.
* Ports: inn x out inp y vref. Cs = 40 units (inn to x, inp to y), Cf = 2 units (out to x, vref to y):
* Cs/Cf = 20 (26 dB) set by a ratio of identical units (A 16-Channel CMOS Reconfigurable Recording
* Unit ..., section 2.3.4: MIM, not MOS, capacitors for a linear, process-tracking ratio; unit
* capacitors for matching). Cs = 20 pF and Cf = 1 pF follow the flicker budget (design review R1).
* Top plate (PLUS) on the high-impedance x and y, bottom plate (and its parasitic) on the driven node.
* Every unit is a separate instance so that each draws its own mismatch. The common-centroid array and
* its dummy ring are drawn in the layout; dummies carry no signal and are not in this netlist.
* Unit: w = l = 18.205 um (0.005 um grid): 1.5 fF/um2 x 331.42 um2 + 40 aF/um x 72.82 um = 500.0 fF at cap_typ.
.subckt hamic_caps inn x out inp y vref
* Cs, side x: 40 units, top plate on x, bottom plate on inn (the electrode side)
XCSX1 x inn cap_cmim w=18.205u l=18.205u
XCSX2 x inn cap_cmim w=18.205u l=18.205u
XCSX3 x inn cap_cmim w=18.205u l=18.205u
XCSX4 x inn cap_cmim w=18.205u l=18.205u
XCSX5 x inn cap_cmim w=18.205u l=18.205u
XCSX6 x inn cap_cmim w=18.205u l=18.205u
XCSX7 x inn cap_cmim w=18.205u l=18.205u
XCSX8 x inn cap_cmim w=18.205u l=18.205u
XCSX9 x inn cap_cmim w=18.205u l=18.205u
XCSX10 x inn cap_cmim w=18.205u l=18.205u
XCSX11 x inn cap_cmim w=18.205u l=18.205u
XCSX12 x inn cap_cmim w=18.205u l=18.205u
XCSX13 x inn cap_cmim w=18.205u l=18.205u
XCSX14 x inn cap_cmim w=18.205u l=18.205u
XCSX15 x inn cap_cmim w=18.205u l=18.205u
XCSX16 x inn cap_cmim w=18.205u l=18.205u
XCSX17 x inn cap_cmim w=18.205u l=18.205u
XCSX18 x inn cap_cmim w=18.205u l=18.205u
XCSX19 x inn cap_cmim w=18.205u l=18.205u
XCSX20 x inn cap_cmim w=18.205u l=18.205u
XCSX21 x inn cap_cmim w=18.205u l=18.205u
XCSX22 x inn cap_cmim w=18.205u l=18.205u
XCSX23 x inn cap_cmim w=18.205u l=18.205u
XCSX24 x inn cap_cmim w=18.205u l=18.205u
XCSX25 x inn cap_cmim w=18.205u l=18.205u
XCSX26 x inn cap_cmim w=18.205u l=18.205u
XCSX27 x inn cap_cmim w=18.205u l=18.205u
XCSX28 x inn cap_cmim w=18.205u l=18.205u
XCSX29 x inn cap_cmim w=18.205u l=18.205u
XCSX30 x inn cap_cmim w=18.205u l=18.205u
XCSX31 x inn cap_cmim w=18.205u l=18.205u
XCSX32 x inn cap_cmim w=18.205u l=18.205u
XCSX33 x inn cap_cmim w=18.205u l=18.205u
XCSX34 x inn cap_cmim w=18.205u l=18.205u
XCSX35 x inn cap_cmim w=18.205u l=18.205u
XCSX36 x inn cap_cmim w=18.205u l=18.205u
XCSX37 x inn cap_cmim w=18.205u l=18.205u
XCSX38 x inn cap_cmim w=18.205u l=18.205u
XCSX39 x inn cap_cmim w=18.205u l=18.205u
XCSX40 x inn cap_cmim w=18.205u l=18.205u
* Cf, side x: 2 units, top plate on x, bottom plate on out (the OTA output)
XCFX1 x out cap_cmim w=18.205u l=18.205u
XCFX2 x out cap_cmim w=18.205u l=18.205u
* Cs, side y: 40 units, top plate on y, bottom plate on inp (the reference electrode side)
XCSY1 y inp cap_cmim w=18.205u l=18.205u
XCSY2 y inp cap_cmim w=18.205u l=18.205u
XCSY3 y inp cap_cmim w=18.205u l=18.205u
XCSY4 y inp cap_cmim w=18.205u l=18.205u
XCSY5 y inp cap_cmim w=18.205u l=18.205u
XCSY6 y inp cap_cmim w=18.205u l=18.205u
XCSY7 y inp cap_cmim w=18.205u l=18.205u
XCSY8 y inp cap_cmim w=18.205u l=18.205u
XCSY9 y inp cap_cmim w=18.205u l=18.205u
XCSY10 y inp cap_cmim w=18.205u l=18.205u
XCSY11 y inp cap_cmim w=18.205u l=18.205u
XCSY12 y inp cap_cmim w=18.205u l=18.205u
XCSY13 y inp cap_cmim w=18.205u l=18.205u
XCSY14 y inp cap_cmim w=18.205u l=18.205u
XCSY15 y inp cap_cmim w=18.205u l=18.205u
XCSY16 y inp cap_cmim w=18.205u l=18.205u
XCSY17 y inp cap_cmim w=18.205u l=18.205u
XCSY18 y inp cap_cmim w=18.205u l=18.205u
XCSY19 y inp cap_cmim w=18.205u l=18.205u
XCSY20 y inp cap_cmim w=18.205u l=18.205u
XCSY21 y inp cap_cmim w=18.205u l=18.205u
XCSY22 y inp cap_cmim w=18.205u l=18.205u
XCSY23 y inp cap_cmim w=18.205u l=18.205u
XCSY24 y inp cap_cmim w=18.205u l=18.205u
XCSY25 y inp cap_cmim w=18.205u l=18.205u
XCSY26 y inp cap_cmim w=18.205u l=18.205u
XCSY27 y inp cap_cmim w=18.205u l=18.205u
XCSY28 y inp cap_cmim w=18.205u l=18.205u
XCSY29 y inp cap_cmim w=18.205u l=18.205u
XCSY30 y inp cap_cmim w=18.205u l=18.205u
XCSY31 y inp cap_cmim w=18.205u l=18.205u
XCSY32 y inp cap_cmim w=18.205u l=18.205u
XCSY33 y inp cap_cmim w=18.205u l=18.205u
XCSY34 y inp cap_cmim w=18.205u l=18.205u
XCSY35 y inp cap_cmim w=18.205u l=18.205u
XCSY36 y inp cap_cmim w=18.205u l=18.205u
XCSY37 y inp cap_cmim w=18.205u l=18.205u
XCSY38 y inp cap_cmim w=18.205u l=18.205u
XCSY39 y inp cap_cmim w=18.205u l=18.205u
XCSY40 y inp cap_cmim w=18.205u l=18.205u
* Cf, side y: 2 units, top plate on y, bottom plate on vref
XCFY1 y vref cap_cmim w=18.205u l=18.205u
XCFY2 y vref cap_cmim w=18.205u l=18.205u
.ends hamic_caps
