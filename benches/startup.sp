* start-up from a 100 us supply ramp with EN high
.include ../blocks/ldo_all.sp

.param vdd=1.8 vref=0.9
vsup sup 0 pwl(0 0 100u {vdd})
rsup sup vin 0.5
vref0 ref0 0 {vref}
rref ref0 vref 10k
ren sup en 1k
xdut vin vout vref en 0 ldo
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
