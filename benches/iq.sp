* ground current at 0.1 mA
.include ../blocks/ldo_all.sp

.param vdd=1.8 vref=0.9
vsup sup 0 {vdd}
rsup sup vin 0.5
vref0 ref0 0 {vref}
rref ref0 vref 10k
ven en0 0 pwl(0 0 1u 0 1.01u {vdd})
ren en0 en 1k
xdut vin vout vref en 0 ldo
vsense vout load 0
iload load 0 pwl(0 0 1.01u 0 1.02u 0.1m)

.save v(vout) i(vsup) i(vsense)
.tran 10n 20u
.control
run
meas tran i_in avg i(vsup) from=15u to=20u
meas tran i_out avg i(vsense) from=15u to=20u
let ignd_ua = 1e6*(-i_in - i_out)
print ignd_ua
.endc
.end
