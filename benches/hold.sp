orrbq hold: VT and VM over 100 ms at code 13 after the branch has settled, oscillator off
.include $ROOT/spice/orrbq_core.spice
.include $ROOT/spice/orrbq_analog.spice

vs s 0 pwl(0 0 10u {vdd})
rs s vdda 1
ren s en 1k
iref iref 0 pwl(0 0 10u 2n)
rref iref 0 10g
cref iref 0 1p
rosc_en 0 osc_en 1k
rkick 0 kick 1k
rc0 s c0 1k
rc1 0 c1 1k
rc2 s c2 1k
rc3 s c3 1k
rc4 0 c4 1k
epre pre 0 vcm 0 1
rsrc pre vin 100k
xip vdda 0 vin vout vcm iref en osc_en kick c0 c1 c2 c3 c4 osc orrbq_analog
cload vout 0 2p
cosc osc 0 20f
.save v(xip.vt) v(xip.xcore.vm)

.control
set num_threads=1
tran 20u 120m
let late = time ge 20m
let vt_ref = v(xip.vt)[length(time) - 1]
let vm_ref = v(xip.xcore.vm)[length(time) - 1]
let vt_drift_mv = 1000 * vecmax(late * abs(v(xip.vt) - vt_ref))
let vm_drift_mv = 1000 * vecmax(late * abs(v(xip.xcore.vm) - vm_ref))
echo "vt_drift_mv = $&vt_drift_mv"
echo "vm_drift_mv = $&vm_drift_mv"
.endc
.end
