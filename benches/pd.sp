* power-down: output discharge and supply current with EN low, no load
.include ../blocks/ldo_all.sp

.param vdd=1.8 vref=0.9
vsup sup 0 {vdd}
rsup sup vin 0.5
vref0 ref0 0 {vref}
rref ref0 vref 10k
ven en0 0 pwl(0 0 1u 0 1.01u {vdd} 15u {vdd} 15.01u 0)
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

.save v(vout) v(en) i(vsup)
.tran 10n 60u
.control
run
meas tran v_on avg v(vout) from=13u to=15u
meas tran t_low when v(vout)=0.1 fall=last
meas tran v_off avg v(vout) from=55u to=60u
meas tran i_in avg i(vsup) from=55u to=60u
let t_discharge_us = (t_low - 15.005u)*1e6
let vout_off_mv = 1000*v_off
let ivin_ua = -1e6*i_in
print v_on t_discharge_us vout_off_mv ivin_ua

* waveforms for the datasheet, on six digits because every run folder keeps its file
set numdgt=6
wrdata pd_wave.txt v(vout) v(en)
.endc
.end
