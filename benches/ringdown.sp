* ring-down after a 20% load step inside 0.1 to 10 mA and back
.include ../blocks/ldo_all.sp

.param vdd=1.8 vref=0.9 iload=1m edge=20n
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

* STEP LEVELS
* A step of a fifth of iload, centred on it but moved to stay inside 0.1 to 10 mA, so the rows'
* loads give 0.1 to 0.12 mA, 0.9 to 1.1 mA and 8 to 10 mA.
.param ilow={max(1e-4,min(0.9*iload,1e-2-0.2*iload))}
.param ihigh={ilow+0.2*iload}

* load starts with EN, steps up at 10 us and back down at 12 us
iload vout 0 pwl(0 0 1.01u 0 1.02u {ilow} 10u {ilow} {10u + edge} {ihigh} 12u {ihigh} {12u + edge} {ilow})

* only the window around the steps is kept, on a 1 ns step for rings of 3 to 30 MHz
.save v(vout)
.tran 2n 14u 9.8u 1n
.control
run

* STEP UP
meas tran v_up_final avg v(vout) from=11.8u to=12u
meas tran v_dip min v(vout) from=10u to=11u
meas tran t_dip min_at v(vout) from=10u to=11u
let dev_up_mv = 1000*(v_up_final - v_dip)

* The ring is timed between the turning points that follow once the output is back within a
* tenth of its dip. Crossings of the final value can't time it, because a slow tail can keep the
* ring on one side of that value. A monotonic recovery leaves these at zero, and a second turning
* point beyond the final value counts as no swing back, so its ratio is zero too.
let slope = deriv(v(vout))
let ring_up_mhz = 0
let ratio_up = 0
let t_up_top = 0
let t_dip2 = 0
let v_up_back = v_up_final - 0.1*(v_up_final - v_dip)
meas tran t_up_back when v(vout)=$&v_up_back rise=1 from=$&t_dip to=12u
meas tran t_up_top when slope=0 fall=1 from=$&t_up_back to=12u
if t_up_top > t_up_back
  meas tran t_dip2 when slope=0 rise=1 from=$&t_up_top to=12u
end
if t_dip2 > t_up_top
  meas tran v_dip2 find v(vout) at=$&t_dip2
  let ring_up_mhz = 0.5e-6/(t_dip2 - t_up_top)
  let ratio_up = (v_up_final - v_dip2)/(v_up_final - v_dip)
  if ratio_up < 0
    let ratio_up = 0
  end
end

* settling band of 1 mV; a band never left leaves the crossing times at the step
let band = 1e-3
let band_up_low = v_up_final - band
let band_up_high = v_up_final + band
let t_up_low = 10u
let t_up_high = 10u
meas tran t_up_low when v(vout)=$&band_up_low cross=last from=10u to=12u
meas tran t_up_high when v(vout)=$&band_up_high cross=last from=10u to=12u
let settle_up_ns = 1e9*(t_up_low - 10u)
if t_up_high > t_up_low
  let settle_up_ns = 1e9*(t_up_high - 10u)
end

* STEP DOWN
meas tran v_down_final avg v(vout) from=13.8u to=14u
meas tran v_peak max v(vout) from=12u to=13u
meas tran t_peak max_at v(vout) from=12u to=13u
let dev_down_mv = 1000*(v_peak - v_down_final)

* ring as for the step up
let ring_down_mhz = 0
let ratio_down = 0
let t_down_bottom = 0
let t_peak2 = 0
let v_down_back = v_down_final + 0.1*(v_peak - v_down_final)
meas tran t_down_back when v(vout)=$&v_down_back fall=1 from=$&t_peak to=14u
meas tran t_down_bottom when slope=0 rise=1 from=$&t_down_back to=14u
if t_down_bottom > t_down_back
  meas tran t_peak2 when slope=0 fall=1 from=$&t_down_bottom to=14u
end
if t_peak2 > t_down_bottom
  meas tran v_peak2 find v(vout) at=$&t_peak2
  let ring_down_mhz = 0.5e-6/(t_peak2 - t_down_bottom)
  let ratio_down = (v_peak2 - v_down_final)/(v_peak - v_down_final)
  if ratio_down < 0
    let ratio_down = 0
  end
end

let band_down_low = v_down_final - band
let band_down_high = v_down_final + band
let t_down_low = 12u
let t_down_high = 12u
meas tran t_down_low when v(vout)=$&band_down_low cross=last from=12u to=14u
meas tran t_down_high when v(vout)=$&band_down_high cross=last from=12u to=14u
let settle_down_ns = 1e9*(t_down_low - 12u)
if t_down_high > t_down_low
  let settle_down_ns = 1e9*(t_down_high - 12u)
end

print dev_up_mv ring_up_mhz ratio_up settle_up_ns dev_down_mv ring_down_mhz ratio_down settle_down_ns

* waveform for the records, on an even 2 ns grid
linearize v(vout)
wrdata ringdown_vout.txt v(vout)
.endc
.end
