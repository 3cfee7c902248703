orrbq sections: SSF and FVF biquads alone at code 13 currents, against the formula with n
* bias currents are those of the branch at tt and code 13

vdda vdda 0 {vdd}

* ssf alone
vins ins 0 dc 0.81 ac 1
i1 vdda x_s 2.29n
i2 vdda o_s 2.29n
xssf ins x_s o_s 0 orrbq_ssf

* fvf alone, driven at the SSF output level
vinf inf 0 dc 0.25 ac 1
vvt vt 0 1.37
isink x_f 0 4.58n
xfvf vt inf vout x_f 0 orrbq_fvf
cload vout 0 2p

.control
set num_threads=1
op
let gm1 = @m.xssf.xm1.msky130_fd_pr__nfet_01v8[gm]
let gmb1 = @m.xssf.xm1.msky130_fd_pr__nfet_01v8[gmbs]
let gm2 = @m.xssf.xm2.msky130_fd_pr__nfet_01v8[gm]
let gm3 = @m.xfvf.xm3.msky130_fd_pr__pfet_01v8[gm]
let gm4 = @m.xfvf.xm4.msky130_fd_pr__pfet_01v8[gm]
let nbody = 1 + gmb1 / gm1
let cs1 = 22 * 2.0e-15 * 900
let cs2 = 38 * 2.0e-15 * 900
let cf1 = 36 * 2.0e-15 * 900
let cf2 = 37 * 2.0e-15 * 900 + 2e-12
let f0_ssf_formula = sqrt(nbody * gm1 * gm2 / (cs1 * cs2)) / (2 * pi)
let q_ssf_formula = sqrt(nbody * gm1 * cs2 / (gm2 * cs1))
let f0_fvf_formula = sqrt(gm3 * gm4 / (cf1 * cf2)) / (2 * pi)
let q_fvf_formula = sqrt(gm3 * cf2 / (gm4 * cf1))
let inv_n = 1 / nbody
echo "f0_ssf_formula_hz = $&f0_ssf_formula"
echo "q_ssf_formula = $&q_ssf_formula"
echo "gain_ssf_formula = $&inv_n"
echo "f0_fvf_formula_hz = $&f0_fvf_formula"
echo "q_fvf_formula = $&q_fvf_formula"
ac dec 100 1 10k
let hs = v(o_s) / v(ins)
let hf = v(vout) / v(inf)
let phs = 180 / pi * cph(hs)
let phf = 180 / pi * cph(hf)
meas ac f0_ssf_hz when phs = -90
meas ac f0_fvf_hz when phf = -90
meas ac ks find vm(o_s) at = 1
meas ac kf find vm(vout) at = 1
meas ac ms find vm(o_s) at = f0_ssf_hz
meas ac mf find vm(vout) at = f0_fvf_hz
let q_ssf = ms / ks
let q_fvf = mf / kf
let gain_ssf = ks
echo "f0_ssf_hz = $&f0_ssf_hz"
echo "q_ssf = $&q_ssf"
echo "gain_ssf = $&gain_ssf"
echo "f0_fvf_hz = $&f0_fvf_hz"
echo "q_fvf = $&q_fvf"
.endc
.end
