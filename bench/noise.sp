HAMIC noise: input-referred noise 10 Hz to 10 kHz, MEA mode, input AC-grounded, 5 pF on col
* mea and ref at the bath (AC ground); the noise is referred to Vin in series with the mea pin. KLU is
* not used (it breaks .noise). The integrated totals and the per-device split go to noise2.txt;
* measure/noise_split.py prints vn_uvrms and the split, only if the operating point was found without the
* transient fallback. The densities (the noise1 plot: the input-referred total and each device's part at
* the output) go to noise1.raw for the datasheet's plot (measure/plots.py).
.include bench/mea_pin.sp
.option noiseinfo
.control
set sqrnoise
noise v(col) Vin dec 30 10 10k 1
setplot noise1
set filetype=binary
write noise1.raw
setplot noise2
print all > noise2.txt
.endc
.end
