orrbq calibration logic through d_cosim at a fixed oscillator frequency

.include ../../../spice/orrbq_logic.spice

* 64 kHz x 44/41 reads 134 counts in every window, so every trial bit is
* cleared and the search ends at code 0
.param vddd=1.8
.param fclk=32768
.param fosc={64e3*44/41}

vdd vddd 0 {vddd}
vclk clk_source 0 pulse(0 {vddd} 0 10n 10n {0.5/fclk-10n} {1/fclk})
rclk clk_source clk 1k
vrstn rstn 0 pwl(0 0 100u 0 100.01u {vddd})
ven en 0 pwl(0 0 100u 0 100.01u {vddd})
vosc osc 0 pulse(0 {vddd} 3u 10n 10n {0.5/fosc-10n} {1/fosc})

xlogic vddd 0 clk rstn en osc code0 code1 code2 code3 code4 done osc_en kick orrbq_logic

.control
set num_threads=1
save done code0 code1 code2 code3 code4
tran 1u 14m

meas tran t_done when v(done)=0.9 rise=1
meas tran bit0 find v(code0) at=13.9m
meas tran bit1 find v(code1) at=13.9m
meas tran bit2 find v(code2) at=13.9m
meas tran bit3 find v(code3) at=13.9m
meas tran bit4 find v(code4) at=13.9m

let t_done_ms = (t_done - 100u) * 1e3
let code = (bit0 gt 0.9) + 2 * (bit1 gt 0.9) + 4 * (bit2 gt 0.9) + 8 * (bit3 gt 0.9) + 16 * (bit4 gt 0.9)
echo "t_done_ms = $&t_done_ms"
echo "code = $&code"
.endc

.end
