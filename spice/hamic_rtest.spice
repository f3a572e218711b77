* hamic_rtest: the on-chip TEST-mode load, 100 kOhm of rhigh from a to b (S_TR switches it onto inn).
* Ports: a b (the resistor ends), vss (the resistors' body terminal bn, on the substrate).
* Design: in TEST the DAC current flows through it, inn = I x 100 kOhm: 200 uV a 2 nA unit, 3 mV at
* code 15. The step ratio (code 15 to code 1) does not depend on its value, so its spread (res wcs/bcs
* about +25/-25 %, -2300 ppm/K) only scales both steps. Two straight segments in series fold the
* strip into a compact cell; the kit's model adds the contact heads (about 160 Ohm each end).
.subckt hamic_rtest a b vss
* w = 0.5 um: the kit's default rhigh width, 3.24 kOhm per um of length with w and head corrections
* l = 15.34 um: 2 x (15.34 um x 3238 Ohm/um + 320 Ohm of heads) = 100.0 kOhm at tt, 27 C
XR1 a  ab vss rhigh w=0.5u l=15.34u b=0 m=1
XR2 ab b  vss rhigh w=0.5u l=15.34u b=0 m=1
.ends hamic_rtest
