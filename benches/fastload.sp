* 0.1 to 10 mA load step and back with 100 ns edges
.include ../blocks/ldo_all.sp

.param vdd=1.8 vref=0.9 edge=100n
vsup sup 0 {vdd}
rsup sup vin 0.5
vref0 ref0 0 {vref}
rref ref0 vref 10k
ven en0 0 pwl(0 0 1u 0 1.01u {vdd})
ren en0 en 1k
xdut vin vout vref en 0 ldo

* load starts with EN, steps up at 12 us and back down at 20 us
iload vout 0 pwl(0 0 1.01u 0 1.02u 0.1m 12u 0.1m {12u + edge} 10m 20u 10m {20u + edge} 0.1m)

.save v(vout) v(xdut.gate) @iload[current]
.tran 0.5n 28u 10u 0.5n
.control
run

* STEP UP
meas tran v_before avg v(vout) from=11u to=12u
meas tran gate_before avg v(xdut.gate) from=11u to=12u
meas tran v_low min v(vout) from=12u to=20u
meas tran v_up_final avg v(vout) from=19u to=20u
meas tran v_5n find v(vout) at=12.005u
meas tran v_10n find v(vout) at=12.010u
meas tran gate_8n find v(xdut.gate) at=12.008u
let undershoot_mv = 1000*(v_before - v_low)
let drop_5ns_mv = 1000*(v_before - v_5n)
let drop_10ns_mv = 1000*(v_before - v_10n)
let gate_8ns_mv = 1000*(gate_before - gate_8n)
print undershoot_mv drop_5ns_mv drop_10ns_mv gate_8ns_mv

* STEP DOWN
meas tran v_high max v(vout) from=20u to=28u
meas tran v_down_final avg v(vout) from=27u to=28u
let overshoot_mv = 1000*(v_high - v_up_final)
print overshoot_mv

* SETTLING
* Last exit from a 1 mV band about the final value, from the start of each edge. A band
* never left leaves the crossing times at the edge.
let band = 1e-3
let up_low = v_up_final - band
let up_high = v_up_final + band
let down_low = v_down_final - band
let down_high = v_down_final + band
let t_up_low = 12u
let t_up_high = 12u
let t_down_low = 20u
let t_down_high = 20u
meas tran t_up_low when v(vout)=$&up_low cross=last from=12u to=20u
meas tran t_up_high when v(vout)=$&up_high cross=last from=12u to=20u
meas tran t_down_low when v(vout)=$&down_low cross=last from=20u to=28u
meas tran t_down_high when v(vout)=$&down_high cross=last from=20u to=28u
let settle_up_us = 1e6*(t_up_low - 12u)
if t_up_high > t_up_low
  let settle_up_us = 1e6*(t_up_high - 12u)
end
let settle_down_us = 1e6*(t_down_low - 20u)
if t_down_high > t_down_low
  let settle_down_us = 1e6*(t_down_high - 20u)
end
let settle_us = settle_up_us
print settle_us
let settle_us = settle_down_us
print settle_us

* waveforms for the datasheet, on six digits because every run folder keeps its file
set numdgt=6
wrdata fastload_wave.txt v(vout) v(xdut.gate) @iload[current]
.endc
.end
