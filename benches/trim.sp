* trim codes 0 to 31 at 1 mA, then FB's lag behind VOUT at codes 0, 16 and 31
.include ../blocks/ldo_all.sp

.param vdd=1.8 vref=0.9 iload=1m
.param dwell=3u tfirst=10u
vsup sup 0 {vdd}
rsup sup vin 0.5
vref0 ref0 0 {vref}
rref ref0 vref 10k
ven en0 0 dc 0 pwl(0 0 1u 0 1.01u {vdd})
ren en0 en 1k

* TRIM PINS
* A binary count from code 0, one code every dwell from tfirst, 10 ns edges. The dc values
* hold the pins for the ac runs, which alter them.
vtrim0 trimpin0 0 dc 0 pulse(0 {vdd} {tfirst+dwell} 10n 10n {dwell-10n} {2*dwell})
vtrim1 trimpin1 0 dc 0 pulse(0 {vdd} {tfirst+2*dwell} 10n 10n {2*dwell-10n} {4*dwell})
vtrim2 trimpin2 0 dc 0 pulse(0 {vdd} {tfirst+4*dwell} 10n 10n {4*dwell-10n} {8*dwell})
vtrim3 trimpin3 0 dc 0 pulse(0 {vdd} {tfirst+8*dwell} 10n 10n {8*dwell-10n} {16*dwell})
vtrim4 trimpin4 0 dc 0 pulse(0 {vdd} {tfirst+16*dwell} 10n 10n {16*dwell-10n} {32*dwell})
rtrim0 trimpin0 trim0 1k
rtrim1 trimpin1 trim1 1k
rtrim2 trimpin2 trim2 1k
rtrim3 trimpin3 trim3 1k
rtrim4 trimpin4 trim4 1k
xdut vin vout vref en 0 trim0 trim1 trim2 trim3 trim4 ldo

* load starts with EN
iload vout 0 dc {iload} ac 1 pwl(0 0 1.01u 0 1.02u {iload})

.save v(vout) v(sup) v(xdut.xreg.xdrive.fb)
.tran 5n 108u
.control
run

* OUTPUT AT EACH CODE
* the mean over the last microsecond of each code; the times repeat the pins' parameters
let tfirst = 10u
let dwell = 3u
let high_v = v(sup)[length(v(sup)) - 1]
set pinhigh = "$&high_v"
let codes = 32
let level = vector(codes)
let code = 0
while code < codes
  let t1 = tfirst + (code + 1)*dwell
  let t0 = t1 - 1u
  meas tran mean avg v(vout) from=$&t0 to=$&t1
  let level[code] = mean
  let code = code + 1
end
let vout_code0_v = level[0]
let vout_code16_v = level[16]
let vout_code31_v = level[31]
print vout_code0_v vout_code16_v vout_code31_v

* STEPS
let step_mv = 0
let step_min_mv = 1e3
let step_max_mv = -1e3
let monotonic = 1
let code = 1
while code < codes
  let step_mv = 1e3*(level[code] - level[code - 1])
  print step_mv
  if step_mv < step_min_mv
    let step_min_mv = step_mv
  end
  if step_mv > step_max_mv
    let step_max_mv = step_mv
  end
  if step_mv <= 0
    let monotonic = 0
  end
  let code = code + 1
end
print step_min_mv step_max_mv monotonic

* GLITCH
* Within a microsecond of each code change, the output's excursion beyond both the old and
* the new level.
let glitch_mv = 0
let glitch_code = 0
let code = 1
while code < codes
  let t0 = tfirst + code*dwell
  let t1 = t0 + 1u
  meas tran top max v(vout) from=$&t0 to=$&t1
  meas tran bottom min v(vout) from=$&t0 to=$&t1
  let high = level[code]
  let low = level[code - 1]
  if low > high
    let high = level[code - 1]
    let low = level[code]
  end
  let above = 1e3*(top - high)
  let below = 1e3*(low - bottom)
  if above > glitch_mv
    let glitch_mv = above
    let glitch_code = code
  end
  if below > glitch_mv
    let glitch_mv = below
    let glitch_code = code
  end
  let code = code + 1
end
print glitch_mv glitch_code

* FB'S POLE AT CODES 0, 16 AND 31
* FB's phase behind VOUT at 5 MHz, near the light-load crossover, and the single pole that would
* lag as much. A lead gives a negative pole, which fails the row's minimum.
let fb_lag_deg = 0
let fb_pole_mhz = 0
alter ven dc = $pinhigh
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
op
print v(vout)
ac lin 3 4.9meg 5.1meg
let fb_lag_deg = -180/pi*cph(v(xdut.xreg.xdrive.fb)/v(vout))[1]
let fb_pole_mhz = 5/tan(fb_lag_deg*pi/180)
print fb_lag_deg fb_pole_mhz
alter vtrim4 dc = $pinhigh
op
print v(vout)
ac lin 3 4.9meg 5.1meg
let fb_lag_deg = -180/pi*cph(v(xdut.xreg.xdrive.fb)/v(vout))[1]
let fb_pole_mhz = 5/tan(fb_lag_deg*pi/180)
print fb_lag_deg fb_pole_mhz
alter vtrim0 dc = $pinhigh
alter vtrim1 dc = $pinhigh
alter vtrim2 dc = $pinhigh
alter vtrim3 dc = $pinhigh
op
print v(vout)
ac lin 3 4.9meg 5.1meg
let fb_lag_deg = -180/pi*cph(v(xdut.xreg.xdrive.fb)/v(vout))[1]
let fb_pole_mhz = 5/tan(fb_lag_deg*pi/180)
print fb_lag_deg fb_pole_mhz
.endc
.end
