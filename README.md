# cosrail-ldo

cosrail-ldo is a capacitor-less low-dropout regulator for SKY130. It is a hard macro that makes 1.5 V at up to 10 mA from the 1.8 V rail of a microcontroller, for its clock and analog domain. The load is an on-chip 20 pF MIM capacitor, and the 0.9 V reference comes from outside the macro. Supply rejection is the main figure, and the design places a capacitor from the pass gate to VIN (gate-node cancellation), whose rejection is measured with and without it.

The circuit is hand-written ngspice SPICE on the kit's 1.8 V devices. The core (ldo_core: the error amplifier, the compensator, the divider and the large-signal path) is drawn by a klayout.db script, and every bench of the regulator runs on its extracted netlist. The capacitors, the pass device and the bias stay schematic.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.75 to 1.95 V, the microcontroller's 1.8 V rail |
| VSS | supply | ground |
| VOUT | output | 1.5 V at 0.1 to 10 mA, 20 pF on chip, no capacitance to be added |
| VREF | input | 0.9 V reference from outside the macro |
| EN | input | 1.8 V CMOS, high to regulate, low for power-down with VOUT pulled low |
| TRIM4 to TRIM0 | input | 1.8 V CMOS, static, the trim code with TRIM4 as its MSB. Code 16 (TRIM4 high) is the untrimmed output, and each code moves VOUT by about 2.2 mV, from about -34 mV at code 0 to +33 mV at code 31 |

The trim code is held outside the macro, in the microcontroller's always-on register, whose reset value is 16. Each TRIM pin drives one inverter on VIN, and the benches drive every pin through 1 kOhm with 10 ns edges.

## Block diagram

```
  VIN ──┬─────────────┬─────────────────────┬────────────────┐
        │             │                ldo_psrcap       ldo_pass (pfet_01v8, 4 mm / 0.25 um)
    ldo_bias     ldo_erramp  OUT ───────────┴──── GATE ──────┤
    EN ─┤        FB ── INP      BAL ── ldo_comp INJ ── GATE  ├── VOUT ── ldo_cout (20 pF)
        │      VREF ── INN                 │ X               │
        │NBIAS ────┘              ldo_ccap: Cc from VOUT,    │
        │   │                     Cff from VIN into X        │
        │   │       ldo_divider: VOUT to FB through the trim ┤
        │   │       string and tree, TRIM4..0 ── inverters   │
        │   │       ldo_fbcap: Cfb from VOUT to FB ──────────┤
        │   └── ldo_slew: pull-down and pull-up on GATE      │
        │         SDN, SUP ── ldo_senscap ───────────────────┘
        └─ start-up, gate pull-up and VOUT pull-down, released by EN
```

| Block | Ports | Content |
|---|---|---|
| ldo | VIN VOUT VREF EN VSS TRIM0..TRIM4 | ldo_reg and ldo_psrcap, the macro |
| ldo_reg | VIN VOUT VREF EN VSS GATE TRIM0..TRIM4 | ldo_drive, ldo_ccap and ldo_output, split at GATE |
| ldo_drive | VIN VSS VREF EN VOUT GATE X TRIM0..TRIM4 | ldo_core, ldo_senscap, ldo_fbcap, ldo_bias, wire loads of NBIAS, X, SDN, SUP and FB |
| ldo_output | VIN VSS GATE VOUT | ldo_pass, ldo_cout, wire loads of GATE and VOUT |
| ldo_core | VIN VSS VREF VOUT GATE NBIAS X SDN SUP FB TRIM0..TRIM4 | ldo_erramp, ldo_comp, ldo_divider, ldo_slew (drawn) |
| ldo_erramp | VIN VSS INP INN OUT NBIAS BAL TRK | nfet_01v8_lvt pair with RCM-set gain and load-tracking tails, pfet_01v8_lvt second stage into a self-biased lvt-cascode mirror, its BAL half behind two parallel cascodes that hold its Vsd at the GATE half's |
| ldo_comp | VIN VSS X INJ NBIAS BAL TRK | common gate from X into GATE and its copy into BAL, 1/500 replica of the pass, 16 sink units and 13 PMOS source units a side |
| ldo_slew | VIN VSS VOUT GATE NBIAS SDN SUP | large-signal path at the gate: a common gate on SDN and a diode on SUP, both referred to VSS, each dead-zoned against twice its bias; the pull-down is split between GATE and VIN by a pair steered from a 1/200 replica of the pass, and the pull-up is fed by a 1/200 replica; off when NBIAS falls |
| ldo_senscap | VOUT SDN SUP | the two 0.4 pF sense capacitors of ldo_slew, cap_mim_m3_1 |
| ldo_ccap | VOUT VIN X | Cc (3 pF) and Cff (1.1 pF), cap_mim_m3_1 |
| ldo_divider | VIN TOP FB VSS TRIM0..TRIM4 | five equal res_high_po units, two over three, with a string of 40 equal steps between them, a tree of 62 lvt switches that takes FB from one of 32 taps, and the code's inverters; typed out by `scripts/divider.py` |
| ldo_fbcap | VOUT FB VSS | Cfb (370 fF, cap_mim_m3_1) in series with 25 kOhm of res_high_po, FB's high-frequency path |
| ldo_pass | VIN GATE VOUT | pfet_01v8, 200 fingers of 20 um by 0.25 um |
| ldo_bias | VIN VSS EN NBIAS GATE VOUT | beta multiplier, start-up, EN buffers, gate pull-up, VOUT pull-down |
| ldo_psrcap | GATE VIN | 2.5 pF cap_mim_m3_1 |
| ldo_cout | VOUT VSS | 20 pF cap_mim_m3_1 |

BAL and TRK are not in the architecture plan's port list. BAL carries the compensator's matched sinks into the diode side of the second stage, so that the fixed and the load-tracking parts of the common-gate current cancel at every load. TRK carries the filtered replica current to the amplifier's tail. `doc/design_review.rst` keeps the findings of the reviews with their runs, `doc/failures.rst` the design failures, `doc/layout.rst` the drawn core, and `doc/records/` the longer runs.

## Results

Each figure is the worst case over the corners tt (1.8 V, 27 C), ss_cold (1.75 V, -40 C, passives high), ff_hot (1.95 V, 85 C, passives low) and ff_hot_rchigh (1.95 V, 85 C, passives high), a crossing that the sign-off keeps because the undershoot comes closest to its limit there. They come from `build/signoff/ldo/spec/table.md` of the sign-off run `signoff run -j 8 signoff/ldo.toml` on commit 52e613d; the blocks, benches and configurations have not changed since. Every transistor figure runs ldo_core, with the large-signal path and the trim inside it, from its extracted layout and the other blocks from their schematics. signoff labels such a row "on the schematic" because blocks of its netlist have no layout, and its note lists those blocks. The model row compares the model with the extracted transistors of the same run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output voltage, 30 mismatch samples, 0.1 and 10 mA, 1.75 and 1.95 V, code 16 | 1.475 to 1.525 V | 1.5145 V (least 1.4862 V) | ff_hot, 1.95 V | met, extracted core |
| Supply rejection at 1 MHz, 10 mA, 1.8 and 1.95 V | 25 dB min | 38.3 dB | ss_cold, 1.8 V | met, extracted core |
| Phase margin at 0.1 and 10 mA, ideal current-sink load | 45 deg min | 48.7 deg | ss_cold, 0.1 mA | met, extracted core |
| Phase margin at 0.1, 0.3, 1, 3 and 10 mA, ideal current-sink load | 45 deg min | 46.1 deg | ss_cold, 0.3 mA | met, extracted core |
| Undershoot, 0.1 to 10 mA in 1 us | 300 mV max | 238.6 mV | tt | met, extracted core |
| Wake-up to within 2% of final, 1 mA | 10 us max | 2.27 us | ss_cold | met, extracted core |
| Ground current at 0.1 mA | 200 uA max | 119.2 uA | tt | met, extracted core |
| Supply current in power-down | 5 uA max | 0.312 uA | ff_hot | met, extracted core |
| Regulation in transient at 0.1, 1 and 10 mA, tt | 1.475 to 1.525 V | 1.4986 V | tt | met, extracted core |
| Regulation in transient at 0.1, 1 and 10 mA | 1.475 to 1.525 V | 1.5036 V | ff_hot_rchigh | met, extracted core |
| Output after a 100 us supply ramp, EN high | 1.475 to 1.525 V | 1.4984 V | ss_cold | met, extracted core |
| Model against transistors, rejection at 1 MHz, 10 mA, 1.8 and 1.95 V | 3 dB max | 1.10 dB | ff_hot, 1.95 V | met, model against extracted core |
| Rejection at 1 MHz, stretch | 30 dB min | 38.3 dB | ss_cold, 1.8 V | met, extracted core |
| Rejection gained at 2 MHz by the gate capacitor, stretch | 10 dB min | -0.39 dB | tt | missed, extracted core |
| Output change from 0.1 to 10 mA, no mismatch (project) | -8 to 8 mV | -3.9 mV | ff_hot_rchigh | met, extracted core |
| Undershoot after each edge, 0.1 to 10 mA and back in 100 ns (project) | 200 mV max | 580.9 mV | ff_hot_rchigh | missed, extracted core |
| Overshoot after each edge, 0.1 to 10 mA and back in 100 ns (project) | 200 mV max | 380.9 mV | ff_hot_rchigh | missed, extracted core |
| Settling within 1 mV after each 100 ns edge (project) | 1 us max | 0.979 us | ff_hot_rchigh | met, extracted core |
| Turning points of over 5 mV within each 100 ns edge (project) | 2 max | 3 | tt | missed, extracted core |
| Output excursion after each edge of a 100 mV, 1 ns supply step, 1.85 V, 0.1, 1 and 10 mA (project) | 60 mV max | 53.9 mV | ff_hot, 10 mA | met, extracted core |
| Shift of the output's mean under a 100 mV supply sine at 10 and 100 MHz, 1.85 V, 0.1, 1 and 10 mA (project) | -10 to 10 mV | 4.74 mV | ss_cold, 100 MHz, 10 mA | met, extracted core |
| Ring-down decay ratio at 0.1, 1 and 10 mA, step up and down (project) | 0.3 max | 0.254 | ss_cold, 10 mA | met, extracted core |
| Output at 0.1 mA, mean and 3 sigma over 30 samples (project) | 1.478 to 1.522 V | 1.5144 V (least 1.4881 V) | tt, 1.95 V | met, extracted core |
| Output at 10 mA, mean and 3 sigma over 30 samples (project) | 1.478 to 1.522 V | 1.4858 V (greatest 1.5142 V) | tt, 1.75 V | met, extracted core |
| Trimmed output, code searched on each of 30 samples, 0.1 and 10 mA, 1.75 and 1.95 V (project) | 1.490 to 1.510 V | 1.5134 V (least 1.4940 V) | ff_hot_rchigh, sample 1 | missed, extracted core |
| Step between neighbouring trim codes, 1 mA (project) | 1 to 3 mV | 2.026 to 2.309 mV | ss_cold | met, extracted core |
| Output at code 0, 1 mA (project) | 1.472 V max | 1.4685 V | ff_hot_rchigh | met, extracted core |
| Output at code 31, 1 mA (project) | 1.528 V min | 1.5323 V | ss_cold | met, extracted core |
| Output excursion on a code change (project) | 10 mV max | 5.82 mV | ff_hot | met, extracted core |
| FB's pole at 5 MHz, codes 0, 16 and 31, against the divider before the trim (project) | 55.8, 48.5, 65.2 and 47.3 MHz min | 85.2, 80.8, 71.5 and 53.6 MHz | tt, ss_cold, ff_hot, ff_hot_rchigh | met, extracted core |
| Phase margin at 0.1 to 10 mA at codes 0 and 31 (project) | 45 deg min | 45.1 deg | ss_cold, code 0, 0.3 mA | met, extracted core |

The project adds rows of its own, some in the table above. The output falls to 0.1 V within 0.44 us of EN falling and sits below 0.014 mV 40 us later, at every corner. The output change from 0.1 to 10 mA is -1.7 mV at tt, -0.6 mV at ss_cold, -3.9 mV at ff_hot and ff_hot_rchigh, since the light-load offset is removed at the second stage and the mirror (`doc/failures.rst`, section Load shift). Because the open loop has a right-half-plane pole at some loads, ring_decay_up and ring_decay_down hold the ring after a step of a fifth of the load and back to a decay ratio of 0.3 at 0.1, 1 and 10 mA, with steps that stay inside the load range (0.1 to 0.12, 0.9 to 1.1 and 8 to 10 mA). fast_bursts counts the turning points of the output within each 100 ns load edge, so that a path that chatters is caught even when its peaks stay within bounds. line_step and supply_immunity disturb the supply by 100 mV about 1.85 V, with a 1 ns step and with a sine at 10 and 100 MHz. The drawn core has its own sign-off, `signoff/ldo_core.toml`: DRC and LVS are clean and the regulator with the extracted core holds core_regulation at every corner (`doc/layout.rst`).

The large-signal path keeps the supply out (line_step and supply_immunity are met at every corner and load) and costs no locked row, but it no longer meets the 100 ns rows. Its first form met fast_undershoot by firing in bursts, and a 100 mV sine on the supply at 100 MHz moved the output's mean by up to +320 mV. The path now obeys the plan's four rules, and what that leaves is in `doc/failures.rst` (section Large-signal path immune to the supply) and in `signoff/pending`.

The trim has rows of its own. trim_step holds every step between neighbouring codes to 1 to 3 mV, so a missing or reversed step fails, trim_range_low and trim_range_high hold code 0 at or below 1.472 V and code 31 at or above 1.528 V, and trim_glitch holds the output's excursion on a code change to 10 mV. FB now reaches the input pair through five switches, so the fb_pole rows hold FB's lag behind VOUT at 5 MHz, read as a single pole, to that of the divider before the trim at each corner, and stability_trim repeats the stability row at codes 0 and 31. vout_trimmed takes each of 30 samples through the code search of the trimsearch bench and holds the trimmed output within 1.490 to 1.510 V at 0.1 and 10 mA, 1.75 and 1.95 V and the corner's temperature. `doc/records/trim.rst` has the output at each code, the model beside it, and the trimmed and untrimmed spread.

Four planted faults are [[fault]] entries, and each is caught: the output pull-down left out of ldo_bias (pulldown_time), the divider tapped three units over two in `scripts/divider.py`, which moves the model's divider ratio from 2/3 to 3/2 and the output to 1.80 V (regulation_tt), bits 1 and 2 exchanged in the trim's switch tree, which takes the codes out of order (trim_step), and a layout dummy whose gate keeps its signal net (LVS, in `signoff/ldo_core.toml`).

Everything that is missed or not built yet stands in `signoff/pending`, with its reason. The datasheet, `doc/datasheet.rst`, gives the characteristics from the same run, the typical curves and the open items.

## Model

`model/ldo_model.py` gives the output voltage from the divider ratio, the amplifier's input offset and the DC loop conductance, the divider ratio, trimmed output and step at each trim code from the unit and the step of the kit's res_high_po equation, and the supply rejection

    vout/vin = (gds - gm (Cff - Cpg)/CG) / (gds + j w Cout + gm A(jw) beta)

from the pass gm and gds, the gate admittance with ldo_psrcap, Cff through the common gate's share, Cpg from the open-loop gate-to-VIN ratio, the amplifier's transconductance and pole, Cc and the common-gate gm. The command bench `model` (benches/model.py with the fixtures of benches/model.sp) simulates the blocks through signoff's header and netlist at each corner, fits the parameters, simulates the transistor rejection in the same run and prints psr_model_db, psr_transistor_db and psr_error_db, which the model_psr row holds to 3 dB. It also prints the model's output voltage at 0.1 mA against the transistors' as a record. `make model-record` runs it at 0.1, 1 and 10 mA (doc/records/model.rst, doc/model_rejection.png).

## Sign-off

The project needs `signoff`, the machine's sign-off command, together with ngspice, the SKY130 kit under `PDK_ROOT` and a Python with the klayout module (`PYTHON_EXE`), which draws the core. `signoff run signoff/ldo.toml` runs every bench at every corner and holds each figure to the specification, and `signoff run signoff/ldo_core.toml` judges the drawn core. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, so the macro is not signed off.

The limits are the specification's, in `signoff/ldo.limits.toml` and `signoff/ldo_core.limits.toml`, which are exact copies of the locked files and are never edited here. `signoff/ldo.toml` includes the first and adds the blocks, the layout of ldo_core, the benches, the crossing corner and the project's own rows. `signoff/ldo_core.toml` includes the second and judges the drawn core.

## Use

On a fresh machine with the kit and `signoff`, `make` and `make test` do the whole set-up, once make itself is installed (`apt-get install -y make`). They take the kit from `/opt/pdk` when `PDK_ROOT` is not set. Every Python step (the layout script, the tests, the record scripts, the plots, the datasheet and the model bench) needs numpy, pytest, matplotlib and klayout.db. When `PYTHON` (by default `python3`) lacks one of them, the Makefile makes a venv in `build/venv` on the system python3 with its site packages, installs only the missing packages into it with pip, and puts `build/venv/bin` first on PATH for its recipes, so that the model bench's `python3` is the venv's. This also serves Debian's own python3, which refuses pip. The venv needs Debian's python3-venv, which `.ci/run` installs with make when it is missing. `make tools` checks the set-up alone.

`make` builds the core's GDS and runs both sign-offs, `signoff/ldo.toml` for the regulator and `signoff/ldo_core.toml` for the drawn core. `make test`, which CI runs through `.ci/run`, checks the set-up, builds the GDS, runs the tests of the measurement code, validates both configurations, runs both sign-offs and prints `signoff/pending`. It fails when a test or either run fails. On a clean clone with an empty HOME and nothing else running, `.ci/run` took 21 min 6 s at 8 cores on commit aaf2dad, with the trim in place, and a clean clone run under `env -i` (system PATH, PDK_ROOT set) took 31 min 8 s on commit 1b32977, against the 30 minutes that CI aims at. Two runs at once at 8 jobs each ran the machine's 24 GB out of memory. While designing, one bench at one corner is `signoff sim signoff/ldo.toml BENCH --corner tt`.

| Bench | Figures |
|---|---|
| `benches/dc.sp` | vout_v at 0.1 and 10 mA, offset_mv at the amplifier input |
| `benches/psr.sp` | psr_1meg_db, psr_2meg_db, psr_5meg_db, psr_gain_2meg_db (ldo against ldo_reg), nocff_1meg_db and cff_gain_1meg_db (Cff taken off VIN), pass Vsd and Vdsat, the three curves for the records |
| `benches/loop.sp` | pm_deg, ugf_mhz, gm_db, lf_phase_deg, loop_1meg_db, from a two-sided probe at GATE, and dip_db with dip_mhz, the deepest dip of the gain between 1 MHz and the crossover below the highest gain above it (records only) |
| `benches/loadstep.sp` | undershoot_mv, overshoot_mv |
| `benches/fastload.sp` | undershoot_mv, overshoot_mv, turns and settle_us after each edge, drop_5ns_mv, drop_10ns_mv and gate_8ns_mv after the first, for a 0.1 to 10 mA step and back with 100 ns edges, and for the datasheet the waveforms; with `path=1` on the schematic it also writes ldo_slew's current into GATE, whose devices have no names in the extracted core |
| `benches/linestep.sp` | excursion_mv after each edge of a 100 mV supply step with 1 ns edges, up and back, then down and back |
| `benches/immunity.sp` | shift_mv, the output's mean under a supply sine at `freq` against the quiet output. The sine is 100 mV unless `amp` sets it, and `tmean`, `window` and `pace` shorten the run above 100 MHz for the records |
| `benches/wakeup.sp` | t_wake_us (last exit from the 2% band), overshoot_mv |
| `benches/iq.sp` | ignd_ua |
| `benches/pd.sp` | ivin_ua, t_discharge_us, vout_off_mv |
| `benches/tran.sp` | vout_v at 0.1, 1 and 10 mA, load_shift_mv |
| `benches/startup.sp` | vout_v after a 100 us supply ramp, nbias_v |
| `benches/ringdown.sp` | dev_up_mv, ring_up_mhz, ratio_up, settle_up_ns and the same for the step down, for a step of a fifth of iload that stays inside 0.1 to 10 mA (0.1 to 0.12, 0.9 to 1.1 and 8 to 10 mA at the rows' loads) and back, 1 mA by default |
| `benches/model.py` | the model bench: psr_model_db, psr_transistor_db, psr_error_db, the fitted parameters, the gate step from Cff in the model and the transistors (cff_gate_model, cff_gate_transistor), vout_model_v and vout_transistor_v at 0.1 mA |
| `benches/trim.sp` | the output at each code from 0 to 31 at 1 mA (vout_code0_v, vout_code16_v, vout_code31_v), step_mv between neighbouring codes, monotonic, glitch_mv, the largest excursion within 1 us of a code change, and fb_lag_deg and fb_pole_mhz, FB's lag behind VOUT at 5 MHz and the single pole that lags as much, at codes 0, 16 and 31 |
| `benches/trimsearch.py` | the trim bench, on each mismatch sample: trim_code, the code whose mean output at 0.1 and 10 mA lies nearest 1.5 V at 27 C and 1.8 V, found by operating points that are checked against a settled transient, then vout_trimmed_v at that code at 0.1 and 10 mA, 1.75 and 1.95 V and the corner's temperature, each also under its own name, and the untrimmed output of both of its decks, which must agree because they carry one draw |
| `benches/noise.sp` | output noise density at 1 kHz, 10 kHz, 100 kHz and 1 MHz, integrated noise from 10 Hz to 100 kHz and to 10 MHz at 10 mA, the share of the bench's VREF resistor, res_noise_ratio of one poly resistor against its thermal noise (records only) |

## Records

The longer runs are make targets outside CI. Each writes a generated record into `doc/records/`, and they use at most three ngspice processes at once (`JOBS`).

| Target | Record | Runs |
|---|---|---|
| `make sweep` | `psrcap_sweep.rst`, `doc/psr_curves.png` | ldo_psrcap from 0 to 20 pF and Cff from 0 to 1.5 times its value: psr at tt, loop at every corner, loadstep at tt and ff_hot_rchigh |
| `make crossings` | `crossings.rst` | every bench but iq and ringdown at seven crossings of process, supply, temperature and passives |
| `make mismatch` | `mismatch.rst` | psr at 1.8 and 1.95 V and loop at 0.1, 0.3, 1, 3 and 10 mA, at tt with 30 mismatch samples |
| `make ringdown` | `ringdown.rst`, `doc/ringdown.png` | ringdown at 1 mA at tt, ss_cold and ff_hot |
| `make noise` | `noise.rst`, `build/noise/noise.json` for the datasheet plot | noise at tt |
| `make model-record` | `model.rst`, `doc/model_rejection.png` | model at tt at 0.1, 1 and 10 mA, 1.8 and 1.95 V |
| `make yield` | `yield.rst` | dc at tt, ss_cold and ff_hot, 1.75 and 1.95 V, with 300 mismatch samples from the seed 777: mean, sigma, the 3 and 4 sigma bounds and the count outside 1.475 to 1.525 V at 0.1 and 10 mA |
| `make contributions` | `contributions.rst` | the contrib bench at tt, ss_cold, ff_hot and ff_hot_rchigh on the schematic: each matched group's sigma at the output from the kit's mismatch constants and its gain, at 0.1 and 10 mA, against 300 samples of dc, and the systematic output |
| `make immunity` | `immunity.rst`, `doc/datasheet/immunity.png` | immunity at tt, 1 mA, 1.85 V, from 1 MHz to 1 GHz: the sine amplitude that moves the output's mean by 10 and by 100 mV, by bisection from 0 to 0.5 V, two points at a time |
| `make path-loop` | `path_loop.rst` | loop at 0.1, 0.3, 1, 3 and 10 mA at every corner on the schematic, of the design and of a copy in `build/path_loop` without xslew in ldo_core and without xsense and the wire loads of SDN and SUP in ldo_drive: both margins and the margin that the path costs, against the 1 degree budget |
| `make fastload-path` | `build/fastload_path` for the datasheet plot | fastload at tt on the schematic with `path=1` |
| `make trim-record` | `trim.rst` | trim at tt: the output and the step at each code against the model, and from the last sign-off run in `build/signoff/ldo` the trimmed and untrimmed spread and the codes found at each corner |
| `make datasheet` | `doc/datasheet/characteristics.rst` and the datasheet's PNGs | nothing: drawn from the last sign-off run in `build/signoff/ldo`, from `build/fastload_path` and from `build/noise/noise.json` |

The plots run on the same Python as every other step. Once a block has a `layout` key in `signoff/ldo.toml`, the targets build the GDS first with `make gds`. `make test-scripts` runs the short tests of the model, the model bench, the record scripts and the datasheet generator with pytest (tests/, inputs in tests/cases/), and `make test` runs them first. The measures of the fastload, linestep and immunity decks are tested in plain ngspice on stand-ins for the ldo subcircuit that make known outputs.
