* 0.1 to 10 mA load step and back with 100 ns edges
.include ../blocks/ldo_all.sp

.param vdd=1.8 vref=0.9 edge=100n path=0
.csparam edge={edge}
.csparam path={path}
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

* load starts with EN, steps up at 12 us and back down at 20 us
iload vout 0 pwl(0 0 1.01u 0 1.02u 0.1m 12u 0.1m {12u + edge} 10m 20u 10m {20u + edge} 0.1m)

.save v(vout) v(xdut.gate) @iload[current]
.tran 0.5n 28u 10u 0.5n
.control

* PATH PROBES
* ldo_slew is part of the drawn core, whose extracted devices are renumbered, so the drain
* currents of its pull-up and of its pull-down's GATE-side device exist only on the schematic.
* They are saved only with path=1, which is run with --schematic; on the extracted core the
* probes find no device and the run fails.
if path > 0
  save @m.xdut.xreg.xdrive.xcore.xslew.xmpu.msky130_fd_pr__pfet_01v8[id]
  save @m.xdut.xreg.xdrive.xcore.xslew.xmqa.msky130_fd_pr__nfet_01v8[id]
end
run

* An aborted run keeps its data up to the failure, and avg reads an empty window as zero.
* A run that saved nothing keeps t_last at zero.
let t_last = 0
let t_last = time[length(time) - 1]
if t_last < 28u
  echo run stopped at $&t_last
  quit 1
end

* LEVELS
* The level before each edge is the output at its start, which the window after it includes,
* so no excursion can come out below zero.
meas tran v_before avg v(vout) from=11u to=12u
meas tran gate_before avg v(xdut.gate) from=11u to=12u
meas tran v_up_start find v(vout) at=12u
meas tran v_up_final avg v(vout) from=19u to=20u
meas tran v_down_start find v(vout) at=20u
meas tran v_down_final avg v(vout) from=27u to=28u

* UNDERSHOOT AND OVERSHOOT
* Each edge is judged up to the next edge or the end, and each extreme against whichever of
* the levels before and after the edge lies farther from it. A fall that follows an
* overshoot counts as undershoot.
meas tran v_up_low min v(vout) from=12u to=20u
meas tran v_up_high max v(vout) from=12u to=20u
meas tran v_down_low min v(vout) from=20u to=28u
meas tran v_down_high max v(vout) from=20u to=28u
let undershoot_mv = 1000*(v_up_start - v_up_low)
if v_up_final > v_up_start
  let undershoot_mv = 1000*(v_up_final - v_up_low)
end
print undershoot_mv
let undershoot_mv = 1000*(v_down_start - v_down_low)
if v_down_final > v_down_start
  let undershoot_mv = 1000*(v_down_final - v_down_low)
end
print undershoot_mv
let overshoot_mv = 1000*(v_up_high - v_up_start)
if v_up_final < v_up_start
  let overshoot_mv = 1000*(v_up_high - v_up_final)
end
print overshoot_mv
let overshoot_mv = 1000*(v_down_high - v_down_start)
if v_down_final < v_down_start
  let overshoot_mv = 1000*(v_down_high - v_down_final)
end
print overshoot_mv

* EARLY DROP
meas tran v_5n find v(vout) at=12.005u
meas tran v_10n find v(vout) at=12.010u
meas tran gate_8n find v(xdut.gate) at=12.008u
let drop_5ns_mv = 1000*(v_before - v_5n)
let drop_10ns_mv = 1000*(v_before - v_10n)
let gate_8ns_mv = 1000*(gate_before - gate_8n)
print drop_5ns_mv drop_10ns_mv gate_8ns_mv

* TURNING POINTS
* Within each edge, a turning point counts once the output has moved back by more than 5 mV
* from its last extreme. The first move away from the output at the edge's start is none, and
* a window of ten samples or fewer leaves turns undefined, which voids the run.
compose starts values 12u 20u
let hysteresis = 5m
let last = length(time) - 1
let j = 0
while j < 2
  unlet turns
  let t_start = starts[j]
  let t_stop = t_start + edge
  let i = floor(mean(time lt t_start)*length(time) + 0.5)
  let v_start = v(vout)[i]
  let v_extreme = v_start
  let direction = 0
  let count = 0
  let samples = 0
  while i <= last
    if time[i] > t_stop
      break
    end
    let v_now = v(vout)[i]
    if direction = 0
      if v_now - v_start > hysteresis
        let direction = 1
        let v_extreme = v_now
      end
      if v_start - v_now > hysteresis
        let direction = -1
        let v_extreme = v_now
      end
    else
      if direction*(v_now - v_extreme) > 0
        let v_extreme = v_now
      end
      if direction*(v_extreme - v_now) > hysteresis
        let count = count + 1
        let direction = -direction
        let v_extreme = v_now
      end
    end
    let samples = samples + 1
    let i = i + 1
  end
  if samples > 10
    let turns = count
  end
  print turns
  let j = j + 1
end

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

* WAVEFORMS
* for the datasheet, on six digits because every run folder keeps its file
set numdgt=6
wrdata fastload_wave.txt v(vout) v(xdut.gate) @iload[current]

* PATH CURRENT
* ngspice gives a pfet's id as the current out of its drain and an nfet's as the current into
* it, so the path's current into GATE is the pull-up's id less the pull-down's.
if path > 0
  let path_ua = 1e6*(@m.xdut.xreg.xdrive.xcore.xslew.xmpu.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xreg.xdrive.xcore.xslew.xmqa.msky130_fd_pr__nfet_01v8[id])
  wrdata fastload_path.txt path_ua
end
.endc
.end
