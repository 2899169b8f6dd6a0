* 100 mV sine on the supply after a settled start, shift of the output's mean
.include ../blocks/ldo_all.sp

.param vdd=1.85 vref=0.9 iload=1m freq=100meg
.csparam freq={freq}
vsup sup0 0 {vdd}
vsine sup sup0 sin(0 0.1 {freq} 5u)
rsup sup vin 0.5
vref0 ref0 0 {vref}
rref ref0 vref 10k
ven en0 0 pwl(0 0 1u 0 1.01u {vdd})
ren en0 en 1k
xdut vin vout vref en 0 ldo

* load starts with EN
iload vout 0 pwl(0 0 1.01u 0 1.02u {iload})

* the sine starts at 5 us, on a step of a twentieth of its period
.save v(vout)
.tran 1n 8u 4u {0.05/freq}
.control
run

* An aborted run keeps its data up to the failure, and avg reads an empty window as zero.
* A run that saved nothing keeps t_last at zero.
let t_last = 0
let t_last = time[length(time) - 1]
if t_last < 8u
  echo run stopped at $&t_last
  quit 1
end

* MEAN SHIFT
* The mean is read over the whole periods that fit between 7 and 8 us, because at 0.1 mA a
* pumped output takes over 1 us to reach its level. Below 1 MHz no period fits, and the run
* fails rather than read a partial one.
meas tran v_quiet avg v(vout) from=4u to=5u
let periods = floor(freq*1u + 1e-6)
if periods < 1
  echo no whole period of $&freq Hz fits the window
  quit 1
end
let t_end = 7u + periods/freq
meas tran v_mean avg v(vout) from=7u to=$&t_end
let shift_mv = 1000*(v_mean - v_quiet)
print shift_mv

set numdgt=6
wrdata immunity_wave.txt v(vout)
.endc
.end
