# cosrail-ldo

cosrail-ldo is a capacitor-less low-dropout regulator for SKY130. It is a hard macro that makes 1.5 V at up to 10 mA from the 1.8 V rail of a microcontroller, for its clock and analog domain. The load is an on-chip 20 pF MIM capacitor, and the 0.9 V reference comes from outside the macro. Supply rejection is the main figure, and the design places a capacitor from the pass gate to VIN (gate-node cancellation), whose rejection is measured with and without it.

The circuit is hand-written ngspice SPICE on the kit's 1.8 V devices. The core (ldo_core) is drawn by a klayout.db script and every bench now runs on its extracted netlist, but the figures below are from the schematic, taken before it was drawn.

## Block diagram

```
  VIN ──┬─────────────┬────────────────────┬──────────────┐
        │             │               ldo_psrcap     ldo_pass (pfet_01v8, 4 mm / 0.25 um)
    ldo_bias     ldo_erramp  OUT ──────────┴─── GATE ─────┤
    EN ─┤        FB ── INP      BAL ── ldo_comp INJ ─ GATE ├── VOUT ── ldo_cout (20 pF)
        │      VREF ── INN            Cc from VOUT       │
        │NBIAS ────┘            ldo_divider: VOUT to FB ─┘
        └─ start-up, gate pull-up and VOUT pull-down, released by EN
```

| Block | Ports | Content |
|---|---|---|
| ldo | VIN VOUT VREF EN VSS | ldo_reg and ldo_psrcap, the macro |
| ldo_reg | VIN VOUT VREF EN VSS GATE | ldo_core, ldo_pass, ldo_bias, ldo_cout, estimated wire loads |
| ldo_core | VIN VSS VREF VOUT GATE NBIAS | ldo_erramp, ldo_comp, ldo_divider |
| ldo_erramp | VIN VSS INP INN OUT NBIAS BAL | nfet_01v8_lvt pair with RCM-set gain, pfet_01v8_lvt second stage into a self-biased cascode mirror |
| ldo_comp | VIN VSS VOUT INJ NBIAS BAL | Cc into a 40 uA common-gate stage, load-tracking sink, matched sink at BAL |
| ldo_divider | TOP FB VSS | five equal res_high_po units, two over three |
| ldo_pass | VIN GATE VOUT | pfet_01v8, 200 fingers of 20 um by 0.25 um |
| ldo_bias | VIN VSS EN NBIAS GATE VOUT | beta multiplier, start-up, EN buffers, gate pull-up, VOUT pull-down |
| ldo_psrcap | GATE VIN | 2 pF cap_mim_m3_1 |
| ldo_cout | VOUT VSS | 20 pF cap_mim_m3_1 |

BAL is a port that the architecture plan does not have. It carries the compensator's matched sink into the diode side of the second stage, so that both the fixed and the load-tracking parts of the common-gate current cancel at every load. The design notes in `doc/` give the reasons for the sizes, and `doc/design_review.rst` the findings of the review of the plan.

## Results

Each figure is the worst case over the corners tt (1.8 V, 27 C), ss_cold (1.75 V, -40 C, passives high) and ff_hot (1.95 V, 85 C, passives low). They were taken from `build/signoff/ldo/spec/table.md` of the whole sign-off run (`make`) on 2026-12-24, on the schematic.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output voltage, 30 mismatch samples, 0.1 and 10 mA, 1.75 and 1.95 V | 1.475 to 1.525 V | 1.482 V | ss_cold, 1.75 V | met, schematic |
| Supply rejection at 1 MHz, 10 mA, 1.8 and 1.95 V | 25 dB min | 25.9 dB | ff_hot, 1.8 V | met, schematic |
| Phase margin at 0.1 and 10 mA | 45 deg min | 47.2 deg | ss_cold, 0.1 mA | met, schematic |
| Undershoot, 0.1 to 10 mA in 1 us | 300 mV max | 80 mV | ff_hot | met, schematic |
| Wake-up to within 2% of final, 1 mA | 10 us max | 0.55 us | ss_cold | met, schematic |
| Ground current at 0.1 mA | 200 uA max | 176 uA | tt | met, schematic |
| Supply current in power-down | 5 uA max | 0.023 uA | ff_hot | met, schematic |
| Regulation in transient at 0.1, 1 and 10 mA, tt | 1.475 to 1.525 V | 1.492 V | tt | met, schematic |
| Regulation in transient at 0.1, 1 and 10 mA | 1.475 to 1.525 V | 1.491 V | ss_cold | met, schematic |
| Output after a 100 us supply ramp, EN high | 1.475 to 1.525 V | 1.494 V | ss_cold | met, schematic |
| Model against transistors, rejection at 1 MHz | 3 dB max | | | not built |
| Rejection at 1 MHz, stretch | 30 dB min | 25.9 dB | ff_hot, 1.8 V | missed, schematic |
| Rejection gained at 2 MHz by the gate capacitor, stretch | 10 dB min | -0.43 dB | tt | missed, schematic |

The project adds three rows of its own. The output falls to 0.1 V within 0.43 us of EN falling and sits below 0.02 mV 40 us later, at every corner. The output change from 0.1 to 10 mA is -4.7 mV at tt and -4.1 mV at ss_cold, but -10.2 mV at ff_hot, outside the 8 mV bound.

The phase margin row is judged with resistor loads. With an ideal current-sink load the margin at 10 mA is only 35 to 37 degrees. Everything that is missed or not built yet stands in `signoff/pending`, with its reason.

## Sign-off

The project needs `signoff`, the machine's sign-off command, together with ngspice and the SKY130 kit under `PDK_ROOT`. `signoff run signoff/ldo.toml` runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, so the macro is not signed off.

The limits are the specification's, in `signoff/ldo.limits.toml`, which is an exact copy of the locked file and is never edited here. `signoff/ldo.toml` includes it and adds the blocks, the benches and the project's own rows.

## Use

On a fresh machine with the kit and `signoff`, two commands do the whole set-up and check it:

```
apt-get update && apt-get install -y make
make tools
```

Then `make` builds the core's GDS and runs both sign-offs, `signoff/ldo.toml` for the regulator and `signoff/ldo_core.toml` for the drawn core. `make test`, which CI runs through `.ci/run`, builds the GDS, validates both configurations, runs both sign-offs and prints `signoff/pending`. It fails when either run fails. While designing, one bench at one corner is `signoff sim signoff/ldo.toml BENCH --corner tt`.

| Bench | Figures |
|---|---|
| `benches/dc.sp` | vout_v at 0.1 and 10 mA, offset_mv at the amplifier input |
| `benches/psr.sp` | psr_1meg_db, psr_2meg_db, psr_gain_2meg_db (ldo against ldo_reg), pass Vsd and Vdsat |
| `benches/loop.sp` | pm_deg, ugf_mhz, gm_db, lf_phase_deg, loop_1meg_db, from a two-sided probe at GATE |
| `benches/loadstep.sp` | undershoot_mv, overshoot_mv |
| `benches/wakeup.sp` | t_wake_us (last exit from the 2% band), overshoot_mv |
| `benches/iq.sp` | ignd_ua |
| `benches/pd.sp` | ivin_ua, t_discharge_us, vout_off_mv |
| `benches/tran.sp` | vout_v at 0.1, 1 and 10 mA, load_shift_mv |
| `benches/startup.sp` | vout_v after a 100 us supply ramp, nbias_v |
| `benches/ringdown.sp` | dev_up_mv, ring_up_mhz, ratio_up, settle_up_ns and the same for the step down, for a 0.8 to 1.2 mA step and back (records only) |

## Records

The longer runs are make targets outside CI. Each writes a generated record into `doc/records/`, and they use at most three ngspice processes at once (`JOBS`).

| Target | Record | Runs |
|---|---|---|
| `make sweep` | `psrcap_sweep.rst`, `doc/psr_curves.png` | ldo_psrcap from 0 to 20 pF and Cff from 0 to 1.5 times its value, psr, loop and loadstep at tt |
| `make crossings` | `crossings.rst` | every bench but iq and ringdown at seven crossings of process, supply, temperature and passives |
| `make mismatch` | `mismatch.rst` | psr and loop at tt with 30 mismatch samples |
| `make ringdown` | `ringdown.rst`, `doc/ringdown.png` | ringdown at tt, ss_cold and ff_hot |

The plots need matplotlib, which the targets install with pip (or Debian's python3-matplotlib) when it is missing. Once a block has a `layout` key in `signoff/ldo.toml`, the targets build the GDS first with `make gds`. `make test-scripts` runs the short tests of the record scripts.
