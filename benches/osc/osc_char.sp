orrbq_osc characterisation: frequency against I_F, comparator delay, start-up and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/orrbq_osc.spice

.param vdd=1.8
.param iosc=3n
.param ibias=20n
.param ten=20u
.temp 27
.csparam vth={vdd/2}
.csparam ten={ten}
.csparam quick=0

* trtol=1 keeps the switching instants accurate at a 50 ns step, the default lets the comparator chatter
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
save v(osc) v(iosc) i(vdd) v(x1.q)

* 3 nA, with start-up, idle current and tail level
tran 20n 470u 0 50n uic
let ta = -1
let tb = -1
let tfa = -1
let tfb = -1
meas tran ta when v(osc)=vth rise=3
meas tran tb when v(osc)=vth rise=23
meas tran tfa when v(osc)=vth fall=3
meas tran tfb when v(osc)=vth fall=23
if ta < 0 or tb < 0 or tfa < 0 or tfb < 0
  echo "error: 3 nA crossings not found"
  let fails = fails + 1
else
  let f3 = 20/(tb-ta)
  let f3f = 20/(tfb-tfa)
  echo "f_osc_3n_hz = $&f3"
  set f3v = "$&f3"
  echo "f_osc_3n_fall_hz = $&f3f"
  let vt = -1
  let ion = 1
  meas tran vt avg v(iosc) from=ta to=tb
  meas tran ion avg i(vdd) from=ta to=tb
  let ion = -ion
  echo "tail_3n_v = $&vt"
  echo "idd_on_a = $&ion"
end
let ioff = 1
meas tran ioff avg i(vdd) from=10u to=19u
let ioff = -ioff
echo "idd_off_a = $&ioff"

* start-up at 3 nA, fine step
save v(osc) v(x1.q)
tran 1n 100u 0 5n uic
let tq1 = -1
let to1 = -1
let to1f = -1
let to2 = -1
let to2f = -1
meas tran tq1 when v(x1.q)=vth rise=1 from=ten
meas tran to1 when v(osc)=vth rise=1
meas tran to1f when v(osc)=vth fall=1
meas tran to2 when v(osc)=vth rise=2
meas tran to2f when v(osc)=vth fall=2
if tq1 < 0 or to1 < 0 or to1f < 0 or to2 < 0 or to2f < 0
  echo "error: start-up edges not found"
  let fails = fails + 1
else
  let st_osc = (tq1-ten)*1e6
  let st_out = (to1-ten)*1e6
  let st_per = (to1-ten)/(to2-to1)
  let first_ratio = (to1f-to1)/(to2f-to2)
  echo "startup_first_trip_us = $&st_osc"
  echo "startup_first_osc_edge_us = $&st_out"
  echo "startup_first_osc_edge_periods = $&st_per"
  echo "first_pulse_width_ratio = $&first_ratio"
end

if quick = 0
  * 2 nA
  alterparam iosc=2n
  reset
  tran 20n 620u 0 50n uic
  let ta = -1
  let tb = -1
  meas tran ta when v(osc)=vth rise=3
  meas tran tb when v(osc)=vth rise=23
  if ta < 0 or tb < 0
    echo "error: 2 nA crossings not found"
    let fails = fails + 1
  else
    let f2 = 20/(tb-ta)
    echo "f_osc_2n_hz = $&f2"
    set f2v = "$&f2"
    let vt = -1
    meas tran vt avg v(iosc) from=ta to=tb
    echo "tail_2n_v = $&vt"
  end

  * 4.5 nA
  alterparam iosc=4.5n
  reset
  tran 20n 340u 0 50n uic
  let ta = -1
  let tb = -1
  meas tran ta when v(osc)=vth rise=3
  meas tran tb when v(osc)=vth rise=23
  if ta < 0 or tb < 0
    echo "error: 4.5 nA crossings not found"
    let fails = fails + 1
  else
    let f45 = 20/(tb-ta)
    echo "f_osc_4p5n_hz = $&f45"
    set f45v = "$&f45"
    let vt = -1
    meas tran vt avg v(iosc) from=ta to=tb
    echo "tail_4p5n_v = $&vt"
  end

  if fails = 0
    let lin = $f45v/$f2v
    let lin_err = (lin/2.25-1)*100
    let f_per_i_2n = $f2v/2e-9
    let f_per_i_3n = $f3v/3e-9
    let f_per_i_4p5n = $f45v/4.5e-9
    echo "f_ratio_4p5n_2n = $&lin"
    echo "f_ratio_error_pct = $&lin_err"
    echo "f_per_amp_2n = $&f_per_i_2n"
    echo "f_per_amp_3n = $&f_per_i_3n"
    echo "f_per_amp_4p5n = $&f_per_i_4p5n"
  end

  * comparator delay at 3 nA, fine step
  alterparam iosc=3n
  reset
  save v(x1.cap) v(x1.vh) v(x1.vl) v(x1.q)
  tran 1n 120u 0 2n uic
  let vhv = -1
  let vlv = -1
  let tqf = -1
  let tqr = -1
  let dly_r = -1
  let dly_f = -1
  meas tran vhv avg v(x1.vh) from=60u to=110u
  meas tran vlv avg v(x1.vl) from=60u to=110u
  meas tran tqf when v(x1.q)=vth fall=2 from=ten
  if tqf < 0
    echo "error: no Q edge for the delay run"
    let fails = fails + 1
  else
    meas tran tqr when v(x1.q)=vth rise=1 from=tqf
    meas tran dly_r trig v(x1.cap) val=$&vhv rise=1 td=$&tqf targ v(x1.q) val=$&vth rise=1 td=$&tqf
    meas tran dly_f trig v(x1.cap) val=$&vlv fall=1 td=$&tqr targ v(x1.q) val=$&vth fall=1 td=$&tqr
    if dly_r < 0 or dly_f < 0
      echo "error: delay measures failed"
      let fails = fails + 1
    else
      let dly = (dly_r+dly_f)/2*1e9
      let dly_r = dly_r*1e9
      let dly_f = dly_f*1e9
      let dvth = (vhv-vlv)*1e3
      echo "comparator_delay_ns = $&dly"
      echo "comparator_delay_rise_ns = $&dly_r"
      echo "comparator_delay_fall_ns = $&dly_f"
      echo "delta_vth_mv = $&dvth"
    end
  end
end

echo "measure_failures = $&fails"
.endc
.end
