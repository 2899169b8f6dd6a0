* sine on the supply after a settled start, 100 mV unless amp is given, shift of the output's mean
.include ../blocks/ldo_all.sp

.param vdd=1.85 vref=0.9 iload=1m freq=100meg amp=0.1
.param tmean=7u window=1u pace=0
.csparam freq={freq}
.csparam tmean={tmean}
.csparam window={window}
vsup sup0 0 {vdd}
vsine sup sup0 sin(0 {amp} {freq} 5u)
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

* load starts with EN
iload vout 0 pwl(0 0 1.01u 0 1.02u {iload})

* TIME STEP
* The sine starts at 5 us, on a step of a twentieth of its period from the start. That costs
* minutes at 1 GHz, so with pace above zero the step is left to truncation error instead, and a
* 1 pF capacitor on a 1 V sine at pace times freq, from 5 us on, keeps it near a seventh of that
* sine's period while the start-up runs on large steps. The capacitor sits behind 1 ohm because
* straight across its source it did not hold the step under signoff's ngspice settings.
vpace pace0 0 sin(0 {pace > 0 ? 1 : 0} {(pace > 0 ? pace : 1)*freq} 5u)
rpace pace0 pace 1
cpace pace 0 1p

.save v(vout)
.tran 1n {tmean + window} 4u {pace > 0 ? 10n : 0.05/freq}
.control
run

* An aborted run keeps its data up to the failure, and avg reads an empty window as zero.
* A run that saved nothing keeps t_last at zero.
let t_last = 0
let t_last = time[length(time) - 1]
if t_last < tmean + window - 1p
  echo run stopped at $&t_last
  quit 1
end

* MEAN SHIFT
* The mean is read over the whole periods that fit in the window, from 7 to 8 us by default,
* because at 0.1 mA a pumped output takes over 1 us to reach its level. Where no period fits
* (below 1 MHz by default), the run fails rather than read a partial one.
meas tran v_quiet avg v(vout) from=4u to=5u
let periods = floor(freq*window + 1e-6)
if periods < 1
  echo no whole period of $&freq Hz fits the window
  quit 1
end
let t_end = tmean + periods/freq
meas tran v_mean avg v(vout) from=$&tmean to=$&t_end
let shift_mv = 1000*(v_mean - v_quiet)
print shift_mv

set numdgt=6
wrdata immunity_wave.txt v(vout)
.endc
.end
