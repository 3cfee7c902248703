* orrbq: analog blocks and calibration logic

.subckt orrbq VDDA VSSA VDDD VSSD VIN VOUT VCM IREF CLK RSTN EN DONE CODE0 CODE1 CODE2 CODE3 CODE4
xlogic VDDD VSSD CLK RSTN EN OSC CODE0 CODE1 CODE2 CODE3 CODE4 DONE OSC_EN KICK orrbq_logic
xanalog VDDA VSSA VIN VOUT VCM IREF EN OSC_EN KICK CODE0 CODE1 CODE2 CODE3 CODE4 OSC orrbq_analog

* estimated wire load between logic and analog
cw_osc OSC VSSA 20f
cw_oe OSC_EN VSSA 20f
cw_kick KICK VSSA 20f
cw_c0 CODE0 VSSA 20f
cw_c1 CODE1 VSSA 20f
cw_c2 CODE2 VSSA 20f
cw_c3 CODE3 VSSA 20f
cw_c4 CODE4 VSSA 20f
.ends orrbq
