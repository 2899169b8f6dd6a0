* loop gain with a two-sided probe at GATE
.include ../blocks/ldo_all.sp

.param vdd=1.8 vref=0.9 iload=10m
vsup sup 0 {vdd}
rsup sup vin 0.5
vref0 ref0 0 {vref}
rref ref0 vref 10k
ven en0 0 {vdd}
ren en0 en 1k

* trim pins at code 16, the untrimmed divider
.param code=16
vtrim0 trimpin0 0 {vdd*(code-2*floor(code/2))}
rtrim0 trimpin0 trim0 1k
vtrim1 trimpin1 0 {vdd*(floor(code/2)-2*floor(code/4))}
rtrim1 trimpin1 trim1 1k
vtrim2 trimpin2 0 {vdd*(floor(code/4)-2*floor(code/8))}
rtrim2 trimpin2 trim2 1k
vtrim3 trimpin3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rtrim3 trimpin3 trim3 1k
vtrim4 trimpin4 0 {vdd*(floor(code/16)-2*floor(code/32))}
rtrim4 trimpin4 trim4 1k

* ldo_reg's halves and ldo_psrcap, with the gate net split at the probe
xdrive vin 0 vref en vout gdrive x trim0 trim1 trim2 trim3 trim4 ldo_drive
xccap vout vin x ldo_ccap
vprobe gdrive gload dc 0 ac 1
iprobe 0 gload dc 0 ac 0
xout vin 0 gload vout ldo_output
xpsr gload vin ldo_psrcap

* ideal current sink, which adds no damping at the output
iload vout 0 {iload}

.control
ac dec 40 1k 1g
let v1 = v(gload)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 1g
let i2 = i(vprobe)
let tv = -(1 + ac1.v1)/ac1.v1
let ti = -i2/(1 + i2)
let loop_db = db((tv*ti - 1)/(tv + ti + 2))
let loop_deg = 180/pi*cph((tv*ti - 1)/(tv + ti + 2))
* cph keeps the branch of the first point. At 10 mA the loop starts near 180 degrees, where a
* small change puts it on +180 instead of -180 and the margin reads 360 too high.
if loop_deg[0] > 0
  let loop_deg = loop_deg - 360
end
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
* a loop whose phase stays above -180 degrees up to 1 GHz has no gain margin to print
let f180 = 0
meas ac f180 when loop_deg=-180 fall=1
meas ac dc_gain_db find loop_db at=1k
meas ac lf_phase_deg find loop_deg at=1k
meas ac loop_1meg_db find loop_db at=1meg
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
print pm_deg ugf_mhz
if f180 > 0
  meas ac gain_180 find loop_db at=f180
  let gm_db = -gain_180
  print gm_db
end

* DEEPEST DIP ABOVE 1 MHZ
* A notch in the gain is a pair of lightly damped zeros, and the closed loop rings next to it
* whatever the margin at the crossover. Each point from 1 MHz to the first fall through 0 dB is
* read against the highest gain between it and that fall, so a gain that falls all the way reads 0.
* The scan runs on the points themselves, so it can't fail as a measure would.
let fr = real(frequency)
let npts = length(fr)
let kstart = npts
let kend = npts
let k = npts - 1
while k >= 0
  if fr[k] >= 1e6
    let kstart = k
    if loop_db[k] < 0
      let kend = k
    end
  end
  let k = k - 1
end
let dip_db = 0
let dip_mhz = 0
let top = -1000
let k = kend - 1
while k >= kstart
  if loop_db[k] > top
    let top = loop_db[k]
  end
  if top - loop_db[k] > dip_db
    let dip_db = top - loop_db[k]
    let dip_mhz = fr[k]/1e6
  end
  let k = k - 1
end
print dip_db dip_mhz

* curves for the datasheet, on six digits because every run folder keeps its file
set numdgt=6
wrdata loop_curves.txt loop_db loop_deg
.endc
.end
