HAMIC ac: midband gain at 1 kHz and both -3 dB corners, MEA mode, 5 pF on col
* The AC source is in series with the mea pin (no electrode model: the gain is the channel's, from its
* pin); ref is at the bath. measure/corners.py finds the gain at 1 kHz and the -3 dB points.
.include bench/mea_pin.sp
.control
set wr_singlescale
set wr_vecnames
ac dec 40 0.01 10Meg
wrdata ac.dat v(col)
.endc
.end
