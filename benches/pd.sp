* power-down: output discharge and supply current with EN low, no load
.include ../blocks/ldo_all.sp

.param vdd=1.8 vref=0.9
vsup sup 0 {vdd}
rsup sup vin 0.5
vref0 ref0 0 {vref}
rref ref0 vref 10k
ven en0 0 pwl(0 0 1u 0 1.01u {vdd} 15u {vdd} 15.01u 0)
ren en0 en 1k
xdut vin vout vref en 0 ldo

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
