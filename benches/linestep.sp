* 100 mV supply steps with 1 ns edges, up and back, then down and back
.include ../blocks/ldo_all.sp

.param vdd=1.85 vref=0.9 iload=1m
vsup sup 0 pwl(0 {vdd} 5u {vdd} 5.001u {vdd + 0.1} 6.5u {vdd + 0.1} 6.501u {vdd} 8u {vdd} 8.001u {vdd - 0.1} 9.5u {vdd - 0.1} 9.501u {vdd})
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

* At 10 mA the output peaks within 5 ns of an edge, and a 1 ns maximum step read that peak 8% low.
.save v(vout)
.tran 1n 11u 4u 0.5n
.control
run

* An aborted run keeps its data up to the failure, and avg reads an empty window as zero.
* A run that saved nothing keeps t_last at zero.
let t_last = 0
let t_last = time[length(time) - 1]
if t_last < 11u
  echo run stopped at $&t_last
  quit 1
end

* EXCURSIONS
* Each edge is judged from the output over the 100 ns before it up to the next edge. The vectors
* are cleared on every pass because a failed measure keeps its old value.
compose edges values 5u 6.5u 8u 9.5u 11u
let k = 0
while k < 4
  unlet v_before v_high v_low excursion_mv
  let t_edge = edges[k]
  let t_next = edges[k + 1]
  let t_settled = t_edge - 100n
  meas tran v_before avg v(vout) from=$&t_settled to=$&t_edge
  meas tran v_high max v(vout) from=$&t_edge to=$&t_next
  meas tran v_low min v(vout) from=$&t_edge to=$&t_next
  let excursion_mv = 1000*(v_high - v_before)
  if v_before - v_low > v_high - v_before
    let excursion_mv = 1000*(v_before - v_low)
  end
  print excursion_mv
  let k = k + 1
end

set numdgt=6
wrdata linestep_wave.txt v(vout)
.endc
.end
