HAMIC caps: Cs and Cf of both sides from the AC currents into the top plates (hamic_caps alone)
* The top plates x and y are held at 0 V by ammeter sources. One side is driven at a time: its Cs bottom
* net with 1 V at 0 degrees and its Cf bottom net with 1 V at 90 degrees, so the top plate's current
* i = j w Cs - w Cf splits into Cs (imaginary part) and Cf (real part) in one AC point at 1 kHz. The
* other side's bottom nets sit at 0 V, so a coupling between the sides does not enter either reading.
* ratio_err_pct: the larger of the two sides' |Cs/Cf / 20 - 1|, the gain's 26.02 dB set by 20.
Xdut inn x out inp y vref hamic_caps
Vx    x    0 dc 0
Vy    y    0 dc 0
Vinn  inn  0 dc 0 ac 1 0
Vout  out  0 dc 0 ac 1 90
Vinp  inp  0 dc 0 ac 0
Vvref vref 0 dc 0 ac 0
.control
set num_threads=1
ac lin 1 1k 1k
let csx = mean(imag(i(vx))) / (2 * pi * 1e3) * 1e12
let cfx = -mean(real(i(vx))) / (2 * pi * 1e3) * 1e12
set csx_pf = "$&csx"
set cfx_pf = "$&cfx"
alter @vinn[acmag] = 0
alter @vout[acmag] = 0
alter @vinp[acmag] = 1
alter @vvref[acmag] = 1
alter @vvref[acphase] = 90
ac lin 1 1k 1k
let csy = mean(imag(i(vy))) / (2 * pi * 1e3) * 1e12
let cfy = -mean(real(i(vy))) / (2 * pi * 1e3) * 1e12
let rx = $csx_pf / $cfx_pf
let ry = csy / cfy
let err = max(abs(rx / 20 - 1), abs(ry / 20 - 1)) * 100
echo "cs_x_pf = $csx_pf"
echo "cf_x_pf = $cfx_pf"
echo "cs_y_pf = $&csy"
echo "cf_y_pf = $&cfy"
echo "ratio_x = $&rx"
echo "ratio_y = $&ry"
echo "ratio_err_pct = $&err"
.endc
.end
