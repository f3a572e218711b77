HAMIC psrr: power-supply rejection, MEA mode, AC on vdd referred to the input, 5 pF on col
* The ac bench's set-up (bench/mea_pin.sp: Vin in series with the mea pin, ref at the bath). Two AC runs
* on one operating point, each writing v(col): psrr_dm.dat with Vin AC 1 (the differential gain from the
* pin), psrr_vdd.dat with Vdd AC 1 and Vin AC 0 (the gain from the supply to col). The bench's references
* (bath, vref and the 500 nA iref, fx_refs) are ideal and do not move with vdd: the figure is the
* channel's own. measure/cmrr.py prints psrr_50hz_db and psrr_1khz_db (differential gain over supply
* gain), only if the operating point was found without ngspice's transient fallback.
.include bench/mea_pin.sp
.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 100k
wrdata psrr_dm.dat v(col)
alter Vin acmag = 0
alter Vdd acmag = 1
ac dec 20 10 100k
wrdata psrr_vdd.dat v(col)
.endc
.end
