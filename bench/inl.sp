HAMIC inl: DAC integral non-linearity, endpoint fit, CC mode, we held at 0.20 V
* Codes 0 to 15 stepped in one transient, 50 us each; measure/inl.py takes each code's current into the
* held working electrode over the settled half of its segment and fits the end points. The row runs on 20
* mismatch samples at tt.
.include bench/cc_held.sp
Vcd  code 0 pwl(
+ 0.00u 0 50.00u 0 50.01u 1 100.00u 1 100.01u 2 150.00u 2 150.01u 3 200.00u 3 200.01u 4 250.00u 4
+ 250.01u 5 300.00u 5 300.01u 6 350.00u 6 350.01u 7 400.00u 7 400.01u 8 450.00u 8 450.01u 9 500.00u 9
+ 500.01u 10 550.00u 10 550.01u 11 600.00u 11 600.01u 12 650.00u 12 650.01u 13 700.00u 13 700.01u 14
+ 750.00u 14 750.01u 15 )
.save v(code) i(Vwe)
.control
set wr_singlescale
set wr_vecnames
tran 0.5u 800u 0 2u
wrdata inl.dat v(code) i(Vwe)
.endc
.end
