.subckt orrbq_logic VDDD VSSD CLK RSTN EN OSC CODE0 CODE1 CODE2 CODE3 CODE4 DONE OSC_EN KICK

* the input threshold is half of VDDD-VSSD and the outputs swing from VSSD to
* VDDD, so the bridges follow the supply pins at every corner with no parameter
bhalf half VSSD v=(v(VDDD)-v(VSSD))/2

* inputs
ain [%vd(CLK half) %vd(RSTN half) %vd(EN half) %vd(OSC half)]
+ [clk_d rstn_d en_d osc_d] to_logic
.model to_logic adc_bridge in_low=0 in_high=0

* logic
* sim_args is resolved against the folder ngspice runs in, so a bench copies
* build/rtl/orrbq_cal.vvp into its own run folder
* d_cosim lists a vector port from its most significant bit, code4_d first
alogic [clk_d rstn_d en_d osc_d]
+ [code4_d code3_d code2_d code1_d code0_d done_d osc_en_d kick_d] logic_vvp
.model logic_vvp d_cosim simulation="ivlng" sim_args=["orrbq_cal.vvp"]

* outputs
aout [code0_d code1_d code2_d code3_d code4_d done_d osc_en_d kick_d]
+ [code0_u code1_u code2_u code3_u code4_u done_u osc_en_u kick_u] to_unit
.model to_unit dac_bridge out_low=0 out_high=1

bcode0 code0_s VSSD v=v(code0_u)*v(VDDD,VSSD)
bcode1 code1_s VSSD v=v(code1_u)*v(VDDD,VSSD)
bcode2 code2_s VSSD v=v(code2_u)*v(VDDD,VSSD)
bcode3 code3_s VSSD v=v(code3_u)*v(VDDD,VSSD)
bcode4 code4_s VSSD v=v(code4_u)*v(VDDD,VSSD)
bdone done_s VSSD v=v(done_u)*v(VDDD,VSSD)
bosc_en osc_en_s VSSD v=v(osc_en_u)*v(VDDD,VSSD)
bkick kick_s VSSD v=v(kick_u)*v(VDDD,VSSD)

rcode0 code0_s CODE0 1k
rcode1 code1_s CODE1 1k
rcode2 code2_s CODE2 1k
rcode3 code3_s CODE3 1k
rcode4 code4_s CODE4 1k
rdone done_s DONE 1k
rosc_en osc_en_s OSC_EN 1k
rkick kick_s KICK 1k

.ends orrbq_logic
