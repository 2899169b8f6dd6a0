* undershoot for a 0.1 to 10 mA step with 1 us edges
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
iload vout 0 pwl(0 0 1.01u 0 1.02u 0.1m 12u 0.1m 13u 10m 20u 10m 21u 0.1m)

.save v(vout) @iload[current]
.tran 5n 28u
.control
run
meas tran v_before avg v(vout) from=11u to=12u
meas tran v_low min v(vout) from=12u to=20u
meas tran v_after avg v(vout) from=20u to=21u
meas tran v_high max v(vout) from=20u to=28u
let undershoot_mv = 1000*(v_before - v_low)
let overshoot_mv = 1000*(v_high - v_after)
print undershoot_mv overshoot_mv

* waveforms for the datasheet, on six digits because every run folder keeps its file
set numdgt=6
wrdata loadstep_wave.txt v(vout) @iload[current]
.endc
.end
