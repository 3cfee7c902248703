orrbq dac_sweep: branch current at every code, output held at the VT level
vdda vdda 0 {vdd}
iref iref 0 2n
rref iref 0 10g
cref iref 0 1p
ven en 0 {vdd}
vosc_en osc_en 0 0
vkick kick 0 0
vcode ncode 0 0
bc0 code0 0 v = v(vdda) * (floor((v(ncode) + 0.5) / 1) - 2 * floor((v(ncode) + 0.5) / 2))
bc1 code1 0 v = v(vdda) * (floor((v(ncode) + 0.5) / 2) - 2 * floor((v(ncode) + 0.5) / 4))
bc2 code2 0 v = v(vdda) * (floor((v(ncode) + 0.5) / 4) - 2 * floor((v(ncode) + 0.5) / 8))
bc3 code3 0 v = v(vdda) * (floor((v(ncode) + 0.5) / 8) - 2 * floor((v(ncode) + 0.5) / 16))
bc4 code4 0 v = v(vdda) * (floor((v(ncode) + 0.5) / 16) - 2 * floor((v(ncode) + 0.5) / 32))
vvt vt 0 {vdd - 0.45}
vosc if_osc 0 {vdd - 0.45}
xdac vdda 0 iref en osc_en kick code0 code1 code2 code3 code4 vt if_osc irep iamp vcm iob isu isr isv orrbq_dac
vrep irep 0 {vdd - 0.45}
vamp iamp 0 1
vvcm vcm 0 0.65
vob iob 0 0.5
vsu isu 0 0.5
vsr isr 0 0.1
vsv isv 0 1.3

.control
set num_threads=1
dc vcode 0 31 1
let current = i(vvt)
let i13_na = current[13] * 1e9
let ratio_low = current[0] / current[13]
let ratio_high = current[31] / current[13]
let steps = current[1,31] - current[0,30]
let step_ratio = vecmax(steps) / vecmin(steps)
echo "i13_na = $&i13_na"
echo "ratio_low = $&ratio_low"
echo "ratio_high = $&ratio_high"
echo "step_max_over_min = $&step_ratio"
.endc
.end
