* wake-up from EN to within 2% of final, 1 mA
.include ../blocks/ldo_all.sp

.param vdd=1.8 vref=0.9
vsup sup 0 {vdd}
rsup sup vin 0.5
vref0 ref0 0 {vref}
rref ref0 vref 10k
ven en0 0 pwl(0 0 1u 0 1.01u {vdd})
ren en0 en 1k

* trim pins at code 16, the untrimmed divider
.param code=16
vtrim0 trimpin0 0 pwl(0 0 10n {vdd*(code-2*floor(code/2))})
rtrim0 trimpin0 trim0 1k
vtrim1 trimpin1 0 pwl(0 0 10n {vdd*(floor(code/2)-2*floor(code/4))})
rtrim1 trimpin1 trim1 1k
vtrim2 trimpin2 0 pwl(0 0 10n {vdd*(floor(code/4)-2*floor(code/8))})
rtrim2 trimpin2 trim2 1k
vtrim3 trimpin3 0 pwl(0 0 10n {vdd*(floor(code/8)-2*floor(code/16))})
rtrim3 trimpin3 trim3 1k
vtrim4 trimpin4 0 pwl(0 0 10n {vdd*(floor(code/16)-2*floor(code/32))})
rtrim4 trimpin4 trim4 1k
xdut vin vout vref en 0 trim0 trim1 trim2 trim3 trim4 ldo
rload vout 0 1.5k

.save v(vout) v(en)
.tran 5n 21u
.control
run
meas tran v_final avg v(vout) from=20u to=21u
meas tran v_peak max v(vout) from=1u to=21u
let band_low = 0.98*v_final
let band_high = 1.02*v_final
let t_high = 0
meas tran t_low when v(vout)=$&band_low cross=last
meas tran t_high when v(vout)=$&band_high cross=last
let t_last = t_low
if t_high > t_low
  let t_last = t_high
end
let t_wake_us = (t_last - 1.005u)*1e6
let overshoot_mv = 1000*(v_peak - v_final)
print t_wake_us v_final overshoot_mv

* waveforms for the datasheet, on six digits because every run folder keeps its file
set numdgt=6
wrdata wakeup_wave.txt v(vout) v(en)
.endc
.end
