* output noise of ldo at 10 mA, and a check that the divider's poly resistor makes noise
.include ../blocks/ldo_all.sp

.param vdd=1.8 vref=0.9 iload=10m
vsup sup 0 {vdd}
rsup sup vin 0.5
vref0 ref0 0 dc {vref} ac 1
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
xdut vin vout vref en 0 trim0 trim1 trim2 trim3 trim4 ldo

* ideal current sink, which adds no noise at the output
iload vout 0 {iload}

* RESISTOR CHECK
* One divider unit carries the divider's 20 uA. It is fed from an ideal current source, because a
* feed resistor would add its own noise in parallel.
vrsup rsup 0 {vdd}
irtest rsup rtop dc 20u ac 1
xrtest rtop 0 0 sky130_fd_pr__res_high_po w=1.41 l=65

.control
op
let rtest_kohm = v(rtop)/(-i(vrsup))/1e3
let temp_k = @r.xrtest.rbody[temp] + 273.15

* OUTPUT DENSITY
* The last argument asks for each device's share, which gives the part of the reference resistor.
* The sweep starts at 10 Hz with 20 points a decade, so points 40, 60, 80 and 100 fall on
* 1 kHz, 10 kHz, 100 kHz and 1 MHz.
noise v(vout) vref0 dec 20 10 10meg 1
setplot noise1
let onoise_1k_nv = 1e9*onoise_spectrum[40]
let onoise_10k_nv = 1e9*onoise_spectrum[60]
let onoise_100k_nv = 1e9*onoise_spectrum[80]
let onoise_1meg_nv = 1e9*onoise_spectrum[100]
let rref_1k_nv = 1e9*onoise_rref[40]
print onoise_1k_nv onoise_10k_nv onoise_100k_nv onoise_1meg_nv rref_1k_nv
wrdata noise_density.txt onoise_spectrum
setplot noise2
let integ_10_10meg_uv = 1e6*onoise_total
print integ_10_10meg_uv

* INTEGRAL TO 100 KHZ
* ngspice integrates over the whole sweep only, so a second sweep stops at 100 kHz.
noise v(vout) vref0 dec 20 10 100k 1
setplot noise4
let integ_10_100k_uv = 1e6*onoise_total
let rref_10_100k_uv = 1e6*onoise_total_rref
print integ_10_100k_uv rref_10_100k_uv

* RESISTOR NOISE
* measured density at 10 kHz over the thermal noise of the resistance at its operating point
noise v(rtop) irtest dec 1 1k 10k
setplot noise5
let rtest_nv = 1e9*onoise_spectrum[1]
let thermal_nv = 1e9*sqrt(4*boltz*op1.temp_k*op1.rtest_kohm*1e3)
let res_noise_ratio = rtest_nv/thermal_nv
let rtest_kohm = op1.rtest_kohm
print rtest_kohm rtest_nv thermal_nv res_noise_ratio
.endc
.end
