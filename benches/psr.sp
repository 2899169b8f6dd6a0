* supply rejection of ldo against ldo_reg
.include ../blocks/ldo_all.sp

.param vdd=1.8 vref=0.9 iload=10m
vref0 ref0 0 {vref}
rref ref0 vref 10k
ven en0 0 {vdd}
ren en0 en 1k

* with the gate capacitor
vsupa supa 0 dc {vdd} ac 1
rsupa supa vina 0.5
xdut vina outa vref en 0 ldo
iloada outa 0 {iload}

* without it
vsupb supb 0 dc {vdd} ac 1
rsupb supb vinb 0.5
xreg vinb outb vref en 0 gateb ldo_reg
iloadb outb 0 {iload}

.control
op
let pass_vsd_v = v(vina) - v(outa)
let pass_vdsat_v = @m.xdut.xreg.xout.xpass.xpass.msky130_fd_pr__pfet_01v8[vdsat]
let pass_margin_v = pass_vsd_v - pass_vdsat_v
print pass_vsd_v pass_vdsat_v pass_margin_v
ac dec 20 10k 100meg
let psr_a = db(v(vina)) - db(v(outa))
let psr_b = db(v(vinb)) - db(v(outb))
meas ac psr_1meg_db find psr_a at=1e6
meas ac psr_2meg_db find psr_a at=2e6
meas ac psr_5meg_db find psr_a at=5e6
meas ac reg_1meg_db find psr_b at=1e6
meas ac reg_2meg_db find psr_b at=2e6
let psr_gain_2meg_db = psr_2meg_db - reg_2meg_db
print psr_gain_2meg_db
.endc
.end
