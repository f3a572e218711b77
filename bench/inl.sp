HAMIC inl: DAC integral non-linearity, endpoint fit, CC mode, we held at 0.20 V
* CC is entered as the mode-change sequence does: S_RX and S_RY closed for the first 300 us, so that x
* and y start at their DC (in one mismatch sample the operating point left x drifting, and Cs carried
* 7 nA into we at 50 us); code 0 until 500 us, then codes 1 to 15 stepped in one transient, 50 us each.
* measure/inl.py takes each code's current into the held working electrode over the settled half of its
* segment and fits the end points. The row runs on 20 mismatch samples at tt.
.include bench/cc_held.sp
Vrst en_rst 0 pwl(0 {vdd} 300u {vdd} 300.01u 0)
Vcd  code 0 pwl(0.00u 0 500.00u 0 500.01u 1 550.00u 1 550.01u 2 600.00u 2 600.01u 3 650.00u 3 650.01u 4
+ 700.00u 4 700.01u 5 750.00u 5 750.01u 6 800.00u 6 800.01u 7 850.00u 7 850.01u 8 900.00u 8 900.01u 9
+ 950.00u 9 950.01u 10 1000.00u 10 1000.01u 11 1050.00u 11 1050.01u 12 1100.00u 12 1100.01u 13
+ 1150.00u 13 1150.01u 14 1200.00u 14 1200.01u 15 )
.save v(code) i(Vwe)
.control
set wr_singlescale
set wr_vecnames
tran 0.5u 1250u 0 2u
wrdata inl.dat v(code) i(Vwe)
.endc
.end
