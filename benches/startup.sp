orrbq startup: shared branch and biquads settled after supply ramps of 10 us and 5 ms, timed from the end of the ramp
.include $ROOT/spice/orrbq_core.spice
.include $ROOT/spice/orrbq_analog.spice

* a: 10 us ramp, b: 5 ms ramp, both at code 13 with the oscillator off

* copy a
vsa sa 0 pwl(0 0 10u {vdd})
rsa sa vdda_a 1
rena sa en_a 1k
irefa iref_a 0 pwl(0 0 10u 2n)
rrefa iref_a 0 10g
crefa iref_a 0 1p
roea 0 osc_en_a 1k
rkia 0 kick_a 1k
rc0a sa c0_a 1k
rc2a sa c2_a 1k
rc3a sa c3_a 1k
rc1a 0 c1_a 1k
rc4a 0 c4_a 1k
eprea pre_a 0 vcm_a 0 1
rsrca pre_a vin_a 100k
xa vdda_a 0 vin_a vout_a vcm_a iref_a en_a osc_en_a kick_a c0_a c1_a c2_a c3_a c4_a osc_a orrbq_analog
cloada vout_a 0 2p
cosca osc_a 0 20f

* copy b
vsb sb 0 pwl(0 0 5m {vdd})
rsb sb vdda_b 1
renb sb en_b 1k
irefb iref_b 0 pwl(0 0 5m 2n)
rrefb iref_b 0 10g
crefb iref_b 0 1p
roeb 0 osc_en_b 1k
rkib 0 kick_b 1k
rc0b sb c0_b 1k
rc2b sb c2_b 1k
rc3b sb c3_b 1k
rc1b 0 c1_b 1k
rc4b 0 c4_b 1k
epreb pre_b 0 vcm_b 0 1
rsrcb pre_b vin_b 100k
xb vdda_b 0 vin_b vout_b vcm_b iref_b en_b osc_en_b kick_b c0_b c1_b c2_b c3_b c4_b osc_b orrbq_analog
cloadb vout_b 0 2p
coscb osc_b 0 20f

* a follower's current is read from its gate and source, since an extracted netlist has no device names.
* In weak inversion a 5 % current step moves the source by UT ln 1.05 (M1, body at VSSA) or the
* source-gate voltage by n UT ln 1.05 (M3, body at its source), and by less in moderate inversion,
* so UT ln 1.05 bounds both from the safe side
bband band 0 v=8.617333e-5*(temper+273.15)*ln(1.05)

.save v(band) v(vin_a) v(xa.xcore.vm) v(xa.xcore.o_s) v(vout_a) v(vin_b) v(xb.xcore.vm) v(xb.xcore.o_s) v(vout_b)

.control
set num_threads=1
tran 5u 25m uic
let last = length(time) - 1
let band = v(band)[last]

* copy a
let late_a = 0
let bad = abs(v(xa.xcore.vm) - v(xa.xcore.vm)[last]) gt 0.01
let late_a = max(late_a, vecmax(bad * time))
let bad = abs(v(xa.xcore.o_s) - v(xa.xcore.o_s)[last]) gt 0.01
let late_a = max(late_a, vecmax(bad * time))
let bad = abs(v(vout_a) - v(vout_a)[last]) gt 0.01
let late_a = max(late_a, vecmax(bad * time))
let bad = abs(v(vin_a) - v(vin_a)[last]) + abs(v(xa.xcore.o_s) - v(xa.xcore.o_s)[last]) gt band
let late_a = max(late_a, vecmax(bad * time))
let bad = abs(v(vout_a) - v(xa.xcore.o_s) - v(vout_a)[last] + v(xa.xcore.o_s)[last]) gt band
let late_a = max(late_a, vecmax(bad * time))
let settle_a_ms = 1000 * (late_a - 10e-6)

* copy b
let late_b = 0
let bad = abs(v(xb.xcore.vm) - v(xb.xcore.vm)[last]) gt 0.01
let late_b = max(late_b, vecmax(bad * time))
let bad = abs(v(xb.xcore.o_s) - v(xb.xcore.o_s)[last]) gt 0.01
let late_b = max(late_b, vecmax(bad * time))
let bad = abs(v(vout_b) - v(vout_b)[last]) gt 0.01
let late_b = max(late_b, vecmax(bad * time))
let bad = abs(v(vin_b) - v(vin_b)[last]) + abs(v(xb.xcore.o_s) - v(xb.xcore.o_s)[last]) gt band
let late_b = max(late_b, vecmax(bad * time))
let bad = abs(v(vout_b) - v(xb.xcore.o_s) - v(vout_b)[last] + v(xb.xcore.o_s)[last]) gt band
let late_b = max(late_b, vecmax(bad * time))
let settle_b_ms = 1000 * (late_b - 5e-3)

let t_settle_ms = max(settle_a_ms, settle_b_ms)
echo "settle_fast_ms = $&settle_a_ms"
echo "settle_slow_ms = $&settle_b_ms"
echo "t_settle_ms = $&t_settle_ms"
.endc
.end
