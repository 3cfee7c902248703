orrbq_osc simulation cost: 2 ms transient at 3 nA with the step settings of the whole-IP benches
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/orrbq_osc.spice

.param vdd=1.8
.param iosc=3n
.param ibias=20n
.param ten=20u
.temp 27
.csparam vth={vdd/2}

.option method=gear trtol=1

Vdd vdda 0 pwl 0 0 1u {vdd}
Ven osc_en 0 pwl 0 0 {ten} 0 {ten+10n} {vdd}
Iosc 0 iosc pwl 0 0 {ten} 0 {ten+10n} {iosc}
Ibias 0 ibias pwl 0 0 {ten} 0 {ten+10n} {ibias}
X1 vdda 0 iosc ibias osc_en osc orrbq_osc
Cload osc 0 10f

.control
set num_threads=1
let fails = 0
save v(osc)
tran 20n 2m 0 50n uic
let ta = -1
let tb = -1
meas tran ta when v(osc)=vth rise=3
meas tran tb when v(osc)=vth rise=123
if ta < 0 or tb < 0
  echo "error: crossings not found"
  let fails = fails + 1
else
  let f = 120/(tb-ta)
  echo "f_osc_3n_2ms_hz = $&f"
end
echo "maxstep_s = 5e-08"
echo "measure_failures = $&fails"
rusage everything
.endc
.end
