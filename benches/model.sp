* small-signal fixtures for the model of the regulator, run by benches/model.py
.include ../blocks/ldo_all.sp

.param vdd=1.8 vref=0.9 iload=10m

* Every fixture has its own supply, reference and enable, because the pair couples
* VIN into the 10 kOhm reference node. Nodes held for AC sit on 1 F, which leaves the
* loop closed at DC, so each fixture keeps the operating point of the regulator.
* VIN is held too where it is no input. Through 0.5 Ohm alone it moves with the pass
* current, by 5 % of the gate's response to Cff.

* CLOSED LOOP AT THE LOAD
vsupa supa 0 dc {vdd} ac 1
rsupa supa vina 0.5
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
xa vina outa vrefa ena 0 trim0 trim1 trim2 trim3 trim4 ldo
iloada outa 0 {iload}

* CLOSED LOOP AT LIGHT LOAD
vsupl supl 0 dc {vdd}
rsupl supl vinl 0.5
vrefl refl 0 {vref}
rrefl refl vrefl 10k
venl enablel 0 {vdd}
renl enablel enl 1k
xl vinl outl vrefl enl 0 trim0 trim1 trim2 trim3 trim4 ldo
iloadl outl 0 0.1m

* GATE AGAINST VIN, OUTPUT HELD, CFF QUIET
* Cff returns to a copy of VIN filtered far below 10 kHz.
vsupo supo 0 dc {vdd} ac 1
rsupo supo vino 0.5
vrefo refo 0 {vref}
rrefo refo vrefo 10k
veno enableo 0 {vdd}
reno enableo eno 1k
rquieto vino quieto 1meg
cquieto quieto 0 1u
xdriveo vino 0 vrefo eno outo gateo xo trim0 trim1 trim2 trim3 trim4 ldo_drive
xccapo outo quieto xo ldo_ccap
xouto vino 0 gateo outo ldo_output
xpsro gateo vino ldo_psrcap
iloado outo 0 {iload}
choldo outo 0 1

* GATE AGAINST VIN, OUTPUT HELD, CFF IN PLACE
vsupf supf 0 dc {vdd} ac 1
rsupf supf vinf 0.5
vreff reff 0 {vref}
rreff reff vreff 10k
venf enablef 0 {vdd}
renf enablef enf 1k
xdrivef vinf 0 vreff enf outf gatef xf trim0 trim1 trim2 trim3 trim4 ldo_drive
xccapf outf vinf xf ldo_ccap
xoutf vinf 0 gatef outf ldo_output
xpsrf gatef vinf ldo_psrcap
iloadf outf 0 {iload}
choldf outf 0 1

* GATE ADMITTANCE
vsupg supg 0 dc {vdd}
rsupg supg ving 0.5
cholvg ving 0 1
vrefg refg 0 {vref}
rrefg refg vrefg 10k
veng enableg 0 {vdd}
reng enableg eng 1k
xdriveg ving 0 vrefg eng outg gateg xg trim0 trim1 trim2 trim3 trim4 ldo_drive
xccapg outg ving xg ldo_ccap
xoutg ving 0 gateg outg ldo_output
xpsrg gateg ving ldo_psrcap
iloadg outg 0 {iload}
choldg outg 0 1
igateg 0 gateg dc 0 ac 1

* AMPLIFIER TRANSCONDUCTANCE
* Cc returns to ground, so the ammeter sees the main path alone.
vsupm supm 0 dc {vdd}
rsupm supm vinm 0.5
cholvm vinm 0 1
vrefm refm 0 {vref}
rrefm refm vrefm 10k
venm enablem 0 {vdd}
renm enablem enm 1k
xdrivem vinm 0 vrefm enm outm drivem xm trim0 trim1 trim2 trim3 trim4 ldo_drive
vammm drivem gatem 0
xccapm 0 vinm xm ldo_ccap
xoutm vinm 0 gatem outm ldo_output
xpsrm gatem vinm ldo_psrcap
iloadm outm 0 {iload}
choldm gatem 0 1
vstepm stepm 0 dc 0 ac 1
cstepm stepm outm 1

* COMMON GATE FROM X
vsupx supx 0 dc {vdd}
rsupx supx vinx 0.5
cholvx vinx 0 1
vrefx refx 0 {vref}
rrefx refx vrefx 10k
venx enablex 0 {vdd}
renx enablex enx 1k
xdrivex vinx 0 vrefx enx outx drivex xx trim0 trim1 trim2 trim3 trim4 ldo_drive
vammx drivex gatex 0
xccapx outx vinx xx ldo_ccap
xoutx vinx 0 gatex outx ldo_output
xpsrx gatex vinx ldo_psrcap
iloadx outx 0 {iload}
choldx outx 0 1
cholgx gatex 0 1
iinjx 0 xx dc 0 ac 1

* OUTPUT ADMITTANCE, GATE HELD
vsupy supy 0 dc {vdd}
rsupy supy viny 0.5
cholvy viny 0 1
vrefy refy 0 {vref}
rrefy refy vrefy 10k
veny enabley 0 {vdd}
reny enabley eny 1k
xdrivey viny 0 vrefy eny outy gatey xy trim0 trim1 trim2 trim3 trim4 ldo_drive
xccapy outy viny xy ldo_ccap
xouty viny 0 gatey outy ldo_output
xpsry gatey viny ldo_psrcap
iloady outy 0 {iload}
cholgy gatey 0 1
iinjy 0 outy dc 0 ac 1

* CAPACITORS ALONE
vcff cffin 0 dc 0 ac 1
vcffx cffx 0 0
xcff 0 cffin cffx ldo_ccap
vcc ccin 0 dc 0 ac 1
vccx ccx 0 0
xcc ccin 0 ccx ldo_ccap
vcpsr cpsrin 0 dc 0 ac 1
xcpsr cpsrin 0 ldo_psrcap

.control
op
let pass_gm = @m.xa.xreg.xout.xpass.xpass.msky130_fd_pr__pfet_01v8[gm]
let pass_gds = @m.xa.xreg.xout.xpass.xpass.msky130_fd_pr__pfet_01v8[gds]
let pass_cgs = @m.xa.xreg.xout.xpass.xpass.msky130_fd_pr__pfet_01v8[cgs]
let pass_cgd = @m.xa.xreg.xout.xpass.xpass.msky130_fd_pr__pfet_01v8[cgd]
let pass_id = @m.xa.xreg.xout.xpass.xpass.msky130_fd_pr__pfet_01v8[id]
let vout_load = v(outa)
let vout_light = v(outl)
let fb_load = v(xa.xreg.xdrive.fb)
let vref_load = v(vrefa)
let gate_load = v(xa.gate)
print pass_gm pass_gds pass_cgs pass_cgd pass_id vout_load vout_light fb_load vref_load gate_load

ac dec 20 10k 100meg
let rejection = v(vina)/v(outa)
let gate_open = v(gateo)/v(vino)
let gate_open_cff = v(gatef)/v(vinf)
let gate_admittance = 1/v(gateg)
let amp_gm = i(vammm)/v(outm)
let x_admittance = 1/v(xx)
let cg_current = i(vammx)
let out_admittance = 1/v(outy)
let cff_current = i(vcffx)
let cc_current = i(vccx)
let cpsr_current = -i(vcpsr)
wrdata model_ac.txt rejection gate_open gate_open_cff gate_admittance amp_gm x_admittance cg_current out_admittance cff_current cc_current cpsr_current
.endc
.end
