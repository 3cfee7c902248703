orrbq supply: supply current by block after settling at code 13 with the oscillator off
.include $ROOT/spice/orrbq_core.spice

* one supply a block, each through its own 0 V sense source
vdda vdda 0 pwl(0 0 10u {vdd})
vsdac vdda vdda_dac 0
vscore vdda vdda_core 0
vsosc vdda vdda_osc 0
ren vdda en 1k
iref iref 0 pwl(0 0 10u 2n)
rref iref 0 10g
cref iref 0 1p
roe 0 osc_en 1k
rki 0 kick 1k
rc0 vdda code0 1k
rc1 0 code1 1k
rc2 vdda code2 1k
rc3 vdda code3 1k
rc4 0 code4 1k

xdac vdda_dac 0 iref en osc_en kick code0 code1 code2 code3 code4 vt if_osc irep iamp vcm iob isu isr isv orrbq_dac
xcore vdda_core 0 vin vout vcm vt irep iamp isu isr isv orrbq_core
xosc vdda_osc 0 if_osc iob osc_en osc orrbq_osc
cosc osc 0 20f

epre pre 0 vcm 0 1
rsrc pre vin 100k
cload vout 0 2p

.control
set num_threads=1
save i(vsdac) i(vscore) i(vsosc)
tran 10u 30m uic

* idle current from the last 5 ms of a transient, never from .op
meas tran i_dac avg i(vsdac) from=25m to=30m
meas tran i_core avg i(vscore) from=25m to=30m
meas tran i_osc avg i(vsosc) from=25m to=30m
let i_dac_na = i_dac * 1e9
let i_core_na = i_core * 1e9
let i_osc_na = i_osc * 1e9
let i_total_na = i_dac_na + i_core_na + i_osc_na
echo "i_dac_na = $&i_dac_na"
echo "i_core_na = $&i_core_na"
echo "i_osc_na = $&i_osc_na"
echo "i_total_na = $&i_total_na"
.endc
.end
