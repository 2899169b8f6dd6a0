* regulation in transient at 0.1, 1 and 10 mA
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

* load starts with EN, 1 us edges
iload vout 0 pwl(0 0 1.01u 0 1.02u 0.1m 14u 0.1m 15u 1m 24u 1m 25u 10m)

.save v(vout) v(vin)
.tran 10n 34u
.control
run
meas tran v_light avg v(vout) from=12u to=14u
meas tran v_mid avg v(vout) from=22u to=24u
meas tran v_full avg v(vout) from=32u to=34u
let vout_v = v_light
print vout_v
let vout_v = v_mid
print vout_v
let vout_v = v_full
print vout_v

* record only: load shift
let load_shift_mv = 1000*(v_full - v_light)
print load_shift_mv
.endc
.end
