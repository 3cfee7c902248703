orrbq dc: orrbq_core operating point at code 13, oscillator off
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

* preamplifier follows VCM
epre pre 0 vcm 0 1
rsrc pre vin 100k
xcore vdda 0 vin vout vcm vt irep iamp isu isr isv orrbq_core
cload vout 0 2p

but ut 0 v=8.617333e-5*(temper+273.15)

.control
set num_threads=1
op
let ut = v(ut)
* peak signal at the outputs for 175 mVpp in, and at the X nodes
let swing_o = 0.070
let swing_x = 0.030
let m_dac = (v(vdda) - v(xdac.sum)) / ut
let m_m4 = (v(vt) - v(vout) - swing_o) / ut
let m_m3 = (v(vout) - v(xcore.x_f) - swing_o - swing_x) / ut
let m_sink = (v(xcore.x_f) - v(xcore.vm) - swing_x) / ut
let m_p1 = (v(xcore.vm) - v(xcore.x_s) - swing_x) / ut
let m_p2 = (v(xcore.vm) - v(xcore.o_s) - swing_o) / ut
let m_m1 = (v(xcore.x_s) - v(xcore.o_s) - swing_o - swing_x) / ut
let m_m2 = (v(xcore.o_s) - swing_o) / ut
let vt_headroom_mv = 1000 * (v(vdda) - v(vt) - 4 * ut)
let vt_error_mv = 1000 * (v(vt) - v(irep))
echo "vt_v = $&v(vt)"
echo "vt_error_mv = $&vt_error_mv"
echo "vm_v = $&v(xcore.vm)"
echo "vcm_v = $&v(vcm)"
echo "margin_dac_ut = $&m_dac"
echo "margin_m4_ut = $&m_m4"
echo "margin_m3_ut = $&m_m3"
echo "margin_sink_ut = $&m_sink"
echo "margin_p1_ut = $&m_p1"
echo "margin_p2_ut = $&m_p2"
echo "margin_m1_ut = $&m_m1"
echo "margin_m2_ut = $&m_m2"
echo "vt_headroom_mv = $&vt_headroom_mv"

* least window, judged over mismatch samples
let margin_least_ut = m_dac
foreach margin $&m_m4 $&m_m3 $&m_sink $&m_p1 $&m_p2 $&m_m1 $&m_m2
  if $margin < margin_least_ut
    let margin_least_ut = $margin
  end
end
echo "margin_least_ut = $&margin_least_ut"
.endc
.end
