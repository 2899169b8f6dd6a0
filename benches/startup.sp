* start-up from a 100 us supply ramp with EN high
.include ../blocks/ldo_all.sp

.param vdd=1.8 vref=0.9
vsup sup 0 pwl(0 0 100u {vdd})
rsup sup vin 0.5
vref0 ref0 0 {vref}
rref ref0 vref 10k
ren sup en 1k

* trim pins at code 16, the untrimmed divider, held by the same ramping supply
.param code=16
vtrim0 trimpin0 0 pwl(0 0 100u {vdd*(code-2*floor(code/2))})
rtrim0 trimpin0 trim0 1k
vtrim1 trimpin1 0 pwl(0 0 100u {vdd*(floor(code/2)-2*floor(code/4))})
rtrim1 trimpin1 trim1 1k
vtrim2 trimpin2 0 pwl(0 0 100u {vdd*(floor(code/4)-2*floor(code/8))})
rtrim2 trimpin2 trim2 1k
vtrim3 trimpin3 0 pwl(0 0 100u {vdd*(floor(code/8)-2*floor(code/16))})
rtrim3 trimpin3 trim3 1k
vtrim4 trimpin4 0 pwl(0 0 100u {vdd*(floor(code/16)-2*floor(code/32))})
rtrim4 trimpin4 trim4 1k
xdut vin vout vref en 0 trim0 trim1 trim2 trim3 trim4 ldo
rload vout 0 1.5k

.save v(vout) v(vin) v(xdut.xreg.xdrive.nbias)
.tran 20n 120u
.control
run
meas tran vout_v avg v(vout) from=110u to=120u
meas tran nbias_v avg v(xdut.xreg.xdrive.nbias) from=110u to=120u
print vout_v nbias_v

* waveforms for the datasheet, on six digits because every run folder keeps its file
set numdgt=6
wrdata startup_wave.txt v(vout) v(vin)
.endc
.end
