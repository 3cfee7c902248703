* orrbq_analog: core, bias DAC and relaxation oscillator

.subckt orrbq_analog VDDA VSSA VIN VOUT VCM IREF EN OSC_EN KICK CODE0 CODE1 CODE2 CODE3 CODE4 OSC
xdac VDDA VSSA IREF EN OSC_EN KICK CODE0 CODE1 CODE2 CODE3 CODE4 VT IF_OSC IREP IAMP VCM IOB ISU ISR ISV orrbq_dac
xcore VDDA VSSA VIN VOUT VCM VT IREP IAMP ISU ISR ISV orrbq_core
xosc VDDA VSSA IF_OSC IOB OSC_EN OSC orrbq_osc

* estimated wire load between the blocks
cw_vt VT VSSA 20f
cw_if IF_OSC VSSA 20f
cw_rep IREP VSSA 20f
cw_amp IAMP VSSA 20f
cw_ob IOB VSSA 20f
cw_su ISU VSSA 20f
cw_sr ISR VSSA 20f
cw_sv ISV VSSA 20f
.ends orrbq_analog
