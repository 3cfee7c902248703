orrbq filter_ac: orrbq_analog at code 16 with the oscillator off, cutoff and 1 kHz attenuation
.include $ROOT/spice/orrbq_core.spice
.include $ROOT/spice/orrbq_analog.spice

vdda vdda 0 {vdd}
iref iref 0 2n
rref iref 0 10g
cref iref 0 1p
ven en 0 {vdd}
vosc_en osc_en 0 0
vkick kick 0 0
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 {vdd}

* preamplifier follows VCM
epre pre 0 vcm 0 1
vsig sig pre dc 0 ac 1
rsrc sig vin 100k
xip vdda 0 vin vout vcm iref en osc_en kick code0 code1 code2 code3 code4 osc orrbq_analog
cload vout 0 2p

.control
set num_threads=1
op
ac dec 100 1 10k
let gain = db(v(vout) / v(sig))
meas ac g10 find gain at=10
meas ac g1k find gain at=1000
let drop = gain - g10
meas ac fc_hz when drop=-3.0103 fall=1
let atten_1k_db = g10 - g1k
echo "fc_hz = $&fc_hz"
echo "atten_1k_db = $&atten_1k_db"

* the split sets the SSF follower's current, which the oscillator never sees
let i_branch_na = 1e9 * @m.xip.xcore.xbranch.xms.msky130_fd_pr__nfet_01v8[id]
let split_pct = 100 * (@m.xip.xcore.xbranch.xp1.msky130_fd_pr__pfet_01v8[id] / @m.xip.xcore.xbranch.xp2.msky130_fd_pr__pfet_01v8[id] - 1)
echo "i_branch_na = $&i_branch_na"
echo "split_pct = $&split_pct"
.endc
.end
