HAMIC ota_dc: open-loop gain of hamic_ota alone at DC, in unity feedback through a DC servo
* hamic_bias (its schematic, included here as the bench's bias source) makes the OTA's four bias lines
* from the channel's 500 nA reference, as in hamic_afe; its idac output sinks from a source 0.4 V below
* vdd (the DAC reference's level) and vbpr is unloaded.
* inp sits at vref (0.50 V, the channel's common mode) with an AC unit; out returns to inn through
* 1 GH and inn is held at AC ground by 1 F, so at DC the OTA follows (out = inn = inp, its operating
* point in the channel) and at 1 Hz the loop is open (the divider returns 3e-11 of out).
* a0_db: |v(out) / v(inp)| at 1 Hz, below the output pole; the operating point must be found without
* ngspice's transient fallback (its log would show "Transient op started").
.include spice/hamic_bias.spice
Xbias iref vbp vbnc vbpc idac vbpr vdd 0 hamic_bias
Xdut inp inn out vdd 0 vbp iref vbnc vbpc hamic_ota
Vdd   vdd  0 {vdd}
Iref  vdd  iref 500n
Vidac idac 0 {vdd - 0.4}
Vinp  inp  0 dc 0.5 ac 1
Lfb   out  inn 1G
Cac   inn  0 1
.control
set num_threads=1
op
let vo = v(out)
echo "out_v = $&vo"
ac dec 1 1 1
let a0 = db(mag(v(out)) / mag(v(inp)))
let a0d = a0
echo "a0_db = $&a0d"
.endc
.end
