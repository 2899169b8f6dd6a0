* supply rejection of ldo against ldo_reg and against ldo without Cff
.include ../blocks/ldo_all.sp

.param vdd=1.8 vref=0.9 iload=10m

* Each copy has its own reference and enable. The pair couples VIN into the 10 kOhm
* reference node, so a shared node added the other copies' ripple (2 dB at tt).

* the macro
vsupa supa 0 dc {vdd} ac 1
vrefa refa 0 {vref}
rrefa refa vrefa 10k
vena enablea 0 {vdd}
rena enablea ena 1k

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
rsupa supa vina 0.5
xdut vina outa vrefa ena 0 trim0 trim1 trim2 trim3 trim4 ldo
iloada outa 0 {iload}

* without the gate capacitor
vsupb supb 0 dc {vdd} ac 1
vrefb refb 0 {vref}
rrefb refb vrefb 10k
venb enableb 0 {vdd}
renb enableb enb 1k
rsupb supb vinb 0.5
xreg vinb outb vrefb enb 0 gateb trim0 trim1 trim2 trim3 trim4 ldo_reg
iloadb outb 0 {iload}

* without Cff's injection
* Cff stays on X but returns to a copy of VIN filtered far below 10 kHz,
* so X sees the same load and no ripple.
vsupc supc 0 dc {vdd} ac 1
vrefc refc 0 {vref}
rrefc refc vrefc 10k
venc enablec 0 {vdd}
renc enablec enc 1k
rsupc supc vinc 0.5
rquiet vinc quiet 1meg
cquiet quiet 0 1u
xdrivec vinc 0 vrefc enc outc gatec xc trim0 trim1 trim2 trim3 trim4 ldo_drive
xccapc outc quiet xc ldo_ccap
xoutc vinc 0 gatec outc ldo_output
xpsrc gatec vinc ldo_psrcap
iloadc outc 0 {iload}

.control
op
let pass_vsd_v = v(vina) - v(outa)
let pass_vdsat_v = @m.xdut.xreg.xout.xpass.xpass.msky130_fd_pr__pfet_01v8[vdsat]
let pass_margin_v = pass_vsd_v - pass_vdsat_v
print pass_vsd_v pass_vdsat_v pass_margin_v
ac dec 20 10k 100meg
let psr_a = db(v(vina)) - db(v(outa))
let psr_b = db(v(vinb)) - db(v(outb))
let psr_c = db(v(vinc)) - db(v(outc))
meas ac psr_1meg_db find psr_a at=1e6
meas ac psr_2meg_db find psr_a at=2e6
meas ac psr_5meg_db find psr_a at=5e6
meas ac reg_2meg_db find psr_b at=2e6
meas ac nocff_1meg_db find psr_c at=1e6
let psr_gain_2meg_db = psr_2meg_db - reg_2meg_db
let cff_gain_1meg_db = psr_1meg_db - nocff_1meg_db
print psr_gain_2meg_db cff_gain_1meg_db

* curves for the records: macro, without the gate capacitor, without Cff
wrdata psr_curves.txt psr_a psr_b psr_c
.endc
.end
