# Thoquen

Thoquen is an active-quench, active-reset front end for one SPAD pixel on SKY130 1.8 V devices,
for a flash-LiDAR receiver that works from 1.62 to 1.98 V and from -40 to 125 C. An avalanche
lifts the anode, a pre-biased comparator flips within about a nanosecond, a PMOS pulls the anode
above the excess bias, a current-starved delay holds it there, and an NMOS returns it to ground.
At power-up a SAR engine in SystemVerilog trims the comparator threshold to 150 mV through a
5-bit current DAC, with the anode tied to a reference.

```
                      vdd
                       |
   cathode         [quench_switch]<--q_on---------+
      |                |                          |
    SPAD ---anode------+---[reset_switch]<--rst---+
      |   (100 fF)     |        (keeper, off in cal)   [holdoff_delay]<-- sel1:0, vbho
  vref --[cal_switch]--+                          ^  ^  pup_b
            ^ cal      |                          |  |    |
            |     [bias_pair]--sense--[comparator]+--+-> det
            |          ^ pre <------------------------ pup_b
            |     [bias_dac]<-- code4:0, iref (1 uA); vbn, vbho lines
            |          ^
       [cal_engine] (SystemVerilog, 10 MHz, d_cosim) <-- det, enable
```

The threshold is the difference of two overdrives of one pfet_01v8_lvt unit device in one well
tied to `pre`: V_th = V_ov,D(I_L) - V_ov,F(I_T - I_L). V_T and its corner shift cancel, and the
DAC current I_T moves the pre-bias. The first stage is an lvt NMOS against a 0.44 uA source, so
it trips while the detector is still saturated, even at ff_hot where `pre` is only about 0.55 V.

## Results

Every figure below is from the schematic (no layout is drawn yet), from `signoff run
signoff/thoquen.toml` on this commit, worst over the four corners (tt 1.8 V 27 C, ss_cold
1.62 V -40 C, ss_hot 1.62 V 125 C, ff_hot 1.98 V 125 C) and both excess biases where the row has
them. The pixel bench runs the whole pixel with the engine in d_cosim.

| Row | Limit | Worst (schematic) | Where |
|---|---|---|---|
| Detection delay, 0.6 V excess | at most 1.2 ns | 1.113 ns (0.850 ns at tt) | ss_hot |
| Detection delay at tt, stretch | at most 0.6 ns | 0.850 ns, missed | tt |
| Quench rise, 1.2 V excess | at most 2.5 ns | 1.125 ns | ss_cold |
| Anode above the excess bias until hold-off ends | at least 0 mV | 0 mV (the crossing itself) | all |
| Reset, within 50 mV of rest | at most 3 ns | 0.429 ns | ss_hot |
| Hold-off at 01, hold-off bench | 6 to 11 ns | 8.45 to 9.24 ns | ss_cold |
| Hold-off at 01, whole pixel (project row) | 6 to 11 ns | 8.60 to 9.62 ns | ss_hot |
| Threshold after trim, trim bench | 115 to 185 mV | 150.96 to 157.33 mV | ff_hot |
| Threshold after trim, 20 mismatch samples | 115 to 185 mV | unmet: 9 samples give no value, one 98.5 mV | tt |
| Threshold with the engine's code, whole pixel | 115 to 185 mV | 152.0 to 160.6 mV | ss_hot |
| Threshold at code 31 | at most 60 mV | 8.4 to 24.3 mV | ff_hot |
| Threshold at code 0 | at least 240 mV | 312.9 to 376.4 mV | ss_cold |
| Pair start-up | at most 300 ns | 240 ns | ss_cold |
| Start-up, enable to first detection | at most 4 us | 2.721 us | ss_hot |
| Photons missed or counted twice | 0 | 0 at every corner | all |
| Static power at tt | at most 15 uW | 11.28 uW | tt |
| Jitter, estimated from .noise, stretch | at most 15 ps | 3.98 ps | tt |
| Model agreement, logic bench, reset test, flow | see limits | not built | |

Open items are listed in `signoff/pending`, which CI prints. The main one among the built parts
is the trim over mismatch: of 20 fixed-seed samples at tt, 10 trim to 151.5 to 159.5 mV, one
reaches only 98.5 mV at code 0, and 9 never trip at code 0, because the top of the range needs
I_0 close to I_L while the I_L mirror spreads by about 0.5 uA. The three attempts so far are in
`doc/design_failures.rst`.

## Running it

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice 45 with d_cosim and `ivlng.vpi`, Icarus Verilog, the SKY130 kit in `$PDK_ROOT`, and
Python 3 with numpy and pytest. Only a `signoff run` whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means every failure is on the pending list.

On a fresh machine:

```
make pixel    # builds the engine and runs the whole-pixel bench at typical, 0.6 and 1.2 V excess
make test     # installs numpy and pytest if missing, then runs the measurement tests
```

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `.ci/run` does the
whole of CI: tools, build, `make test`, `signoff run`, and the pending list. CI wall time on the
8-core machine: 2 min 12 s for the whole of `.ci/run`, of which `signoff run` took 130 s.

## Pixel ports

| Port | Dir | Level | Function |
|---|---|---|---|
| `anode` | inout | 0 to vdd | SPAD anode |
| `vref` | in | 150 mV | calibration reference, through its own source impedance |
| `iref` | out | about vdd - 0.85 V | 1 uA reference sunk by the bench |
| `det` | out | CMOS | high from detection to the start of reset |
| `code4` to `code0` | in | CMOS | DAC code, a larger code gives a lower threshold |
| `cal` | in | CMOS | 1: calibration switch on, quench, reset, keeper and hold-off off; falling fires one `rst` |
| `sel1`, `sel0` | in | CMOS | hold-off setting, 01 nominal |
| `vdd`, `vss` | supply | 1.62 to 1.98 V | one supply |

The engine (`rtl/cal_engine.sv`) holds `cal` high with code 10000, waits 4 cycles, runs 5 SAR
steps of 4 cycles and clears a bit only when both fresh samples of `det` are high. `cal` falls
after the last decision and `ready` rises one cycle later, 2.65 us after `enable` at 10 MHz (pixel bench at tt).

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `pixel` | whole pixel and engine, photons every 170 ns from 0.1 us (some during calibration, one 2 ns after `cal` falls, one inside a hold-off), and a copy held in calibration with the engine's code and a slow `vref` ramp | `startup_us`, `count_errors`, `delay_ns` (worst over every armed photon after `ready`), `quench_rise_ns`, `quench_hold_mv`, `holdoff_ns`, `reset_ns`, `idle_power_uw`, `code`, `trim_threshold_mv` |
| `holdoff` | `holdoff_delay` at 01 driven by a kit buffer, loaded by the quench and reset switches | `holdoff_ns`, `rst_width_ns`, `pup_lead_ns`, `quench_gap_ns` |
| `trim` | SAR by operating points in one ngspice session, then up and down anode sweeps | `threshold_mv`, `threshold_low_mv` (code 31), `threshold_high_mv` (code 0), `code` |
| `pairstart` | DAC and pair at code 10000 from a supply ramp, `pre` starting at 0 and at vdd | `settle_ns` |
| `jitter` | trim, then `.noise` at the trip point, input noise over the anode slope of a 0.6 V avalanche | `jitter_ps` (an estimate from `.noise`) |

The SPAD model (`benches/spad.sp`) is a switch with 2 kOhm in series and 100 fF on the anode. It
closes on a trigger while the excess is above 0.1 V and opens when the excess falls below 0.1 V,
which is the 50 uA latching current. Measurements are in `thoquen/measure.py` and are tested in
`tests/test_measure.py`.

## Repository

`circuits/` one block a file, `rtl/` engine and d_cosim wrapper, `benches/` decks, SPAD model and
post scripts, `thoquen/` Python measurement and the static trim decks, `signoff/` configuration,
locked limits copy and pending list, `tests/` pytest and its cases, `doc/` design review and
design failures.
