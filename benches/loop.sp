orrbq loop: VT loop gain by voltage injection at the amplifier's VT input
.include $ROOT/spice/orrbq_core.spice

vdda vdda 0 {vdd}
iref iref 0 2n
rref iref 0 10g
cref iref 0 1p
ven en 0 {vdd}
vosc_en osc_en 0 0
vkick kick 0 0
vc0 code0 0 {vdd}
vc1 code1 0 0
vc2 code2 0 {vdd}
vc3 code3 0 {vdd}
vc4 code4 0 0
xdac vdda 0 iref en osc_en kick code0 code1 code2 code3 code4 vt if_osc irep iamp vcm iob isu isr isv orrbq_dac
rosc if_osc 0 1g
rob iob 0 1g
epre pre 0 vcm 0 1
rsrc pre vin 100k
cload vout 0 2p

* the sense input is a gate, so voltage injection alone gives the exact loop gain
vinj vts vt dc 0 ac 1
xbranch vdda 0 vt vts x_f vm x_s o_s vcm irep iamp isu isr isv orrbq_branch
xssf vin x_s o_s 0 orrbq_ssf
xfvf vt o_s vout x_f 0 orrbq_fvf
cw_xf x_f 0 10f
cw_vm vm 0 10f
cw_xs x_s 0 10f
cw_os o_s 0 10f

.control
set num_threads=1
ac dec 50 0.01 100k
let loop = -v(vt)/v(vts)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac f_unity when mag=0 fall=1
meas ac ph_unity find phase at=f_unity
meas ac dc_gain_db find mag at=0.01
let pm = 180 + ph_unity
echo "loop_unity_hz = $&f_unity"
echo "loop_dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm"
.endc
.end
