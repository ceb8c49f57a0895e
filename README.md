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
    SPAD ---anode------+---[reset_switch]<--rst---+   keeper gate: NOR(cal, q_on)
      |   (100 fF)     |                          |
  vref --[cal_switch]--+                     [holdoff_delay]<-- sel1:0, vbho
            ^ cal      |                          ^
            |   [coupling_switch]<-- det, rst, cal|
            |          | ccb                      |
            |     [bias_pair]--sense--[comparator]+---> det
            |      ^  ^ pre     ^  |       ^ vbp (iref line)
            |      |  |         |  +--- I_L sink (inside bias_dac)
            |     [bias_dac]<-- code4:0, iref (1 uA); vbho line
            |          ^
       [cal_engine] (SystemVerilog, 10 MHz, d_cosim) <-- det, enable
```

The threshold is the difference of two overdrives of one pfet_01v8_lvt unit device:
V_th = V_ov,D(I_L) - V_ov,F(I_T - I_L). M_D and M_F share their source (`pre`) and their well,
which is tied to vdd, so their V_T and its corner shift cancel, and the body effect keeps `pre`
high enough for M_D to stay saturated at the trip when a hot lvt PMOS has a lower V_T than the
first stage's NMOS. The DAC current I_T moves the pre-bias. I_L comes from a mirror of one NMOS
unit inside `bias_dac`, with its feeders in the same common-centroid array as the DAC, and I_0
sits below I_L, so the lowest codes never trip and the trimmed code lands mid-range.

The follower is four units behind a poly resistor R_F of about 50 kOhm, so the threshold loses a
further R_F (I_T - I_L). The drop is small at the first code that trips, where the follower carries
at most about one DAC unit, and about 0.13 V at code 31, so the range reaches down at fs_hot while
its top stays high at the cold corners. At power-up a capacitor from vdd turns on an NMOS that pulls
`iref` down until the NMOS line is up, so the DAC does not wait for the 1 uA reference to discharge
the gates that the supply ramp dragged up.

The coupling capacitor C_c (14 x 14 um) carries the avalanche's edge from the anode onto `pre`.
Its anode plate (`ccb`) reaches the anode through an NMOS switch S in `coupling_switch`. S opens
when `det` rises, so C_c keeps the charge it had at detection while the quench lifts the anode
to vdd and `rst` pulls it back to ground, and `pre` sees neither swing. In `rst` the pair relaxes
`pre` with only about 60 fF on it, within about 0.5 ns, and S closes while `rst` still holds the
anode. A small capacitor on `ccb`, precharged after S closes and pulled to ground when S opens,
makes up for the charge that C_c misses during detection. `rst` therefore lasts 1.4 to 2.6 ns,
and the pixel is armed again within about 2.6 ns of the hold-off's end.

While `cal` is high S is open and `ccb` is held at a fifth of `vref` by a divider that draws
about 0.3 uA from `vref` in calibration only. In calibration the pair stands at its trip, and once
armed `pre` rests 28 to 59 mV under it, so with that charge on C_c `pre` lands about 12 to 36 mV
under its trip, near its armed level, when the calibration-end `rst` closes S onto the grounded
anode. A copy of `cal` delayed by about 1 ns keeps S open until that `rst` holds it.

## Results

Every figure below is from `signoff run signoff/thoquen.toml` in a clean-clone `.ci/run` of the
commit that opens the coupling switch in calibration (91634d4), worst over the five locked corners
(tt 1.8 V 27 C, ss_cold 1.62 V -40 C, ss_hot 1.62 V 125 C, ff_hot 1.98 V 125 C and fs_hot, fs
1.62 V 125 C with resistors and capacitors low) and both excess biases where the row has them.
The five drawn blocks (`bias_dac`, `bias_pair`, `comparator`, `quench_switch`, `reset_switch`)
are simulated from their extracted layouts, and `holdoff_delay`, `cal_switch` and
`coupling_switch` from the schematic. The wires between blocks are allowances in
`circuits/pixel.sp` (10 fF on `anode`, 6 fF on `pre`, 3 fF on `sense`, from the floorplan and
growth budget in `doc/mismatch.rst`) and estimates elsewhere, so `signoff run` reports the rows
"met on the schematic". The pixel bench runs the whole pixel with the engine in d_cosim, with
photons 1, 3, 10 and 30 ns after `rst` falls and one inside `rst` as well as the regular train,
and `calend` runs the pixel out of a settled calibration with photons 1, 3 and 10 ns after the
calibration-end `rst`.
The run exited 0 with SIGNOFF OPEN: 53 of 55 spec items met, the two open ones on the pending
list, and 5 of 5 planted faults caught. The five block configurations ended SIGNOFF PASS.
Rows marked "CI of 5879340" come instead from the clean-clone `.ci/run` of the commit with the
five-cycle engine (5879340), which changed the engine, the calibration benches and the pixel
bench's timing but no circuit. That run exited 0 with SIGNOFF OPEN: 59 of 60 spec items met, the
open one (the hold-off's sigma) on the pending list, 5 of 5 planted faults caught, the lock
passed, and the five block configurations SIGNOFF PASS.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Detection delay, 0.6 V excess, armed photons after `ready` and after hold-off resets | at most 1.2 ns | 1.176 ns (photon 1 ns after re-arm) | fs_hot |
| Detection delay one code higher in threshold, model bench's SPAD run (project row) | at most 1.2 ns | 1.133 ns | fs_hot |
| Detection delay of the photons 1 to 30 ns after `rst` falls (project rows) | at most 1.2 ns | 1.176 ns | fs_hot |
| Detection delay of the photons 1, 3 and 10 ns after the calibration-end `rst` falls, `calend` (project row) | at most 1.2 ns | 1.193 ns (photon 1 ns after) | fs_hot |
| Sense node under its trip within 30 ns after the calibration-end `rst`, 0.6 and 1.2 V excess (project row) | at least 50 mV | 82.2 mV | ff_hot, 1.2 V |
| `det` rising after the calibration-end `rst` without a photon (project row) | 0 | 0 | all |
| Detection delay at tt, stretch | at most 0.6 ns | 0.884 ns, missed | tt |
| Quench rise, 1.2 V excess | at most 2.5 ns | 1.148 ns | ss_hot |
| Anode above the excess bias from 2.5 ns after onset to the end of hold-off | at least 0 mV | 398 mV above | ss_cold |
| Reset, within 50 mV of rest | at most 3 ns | 0.409 ns | ss_hot |
| Hold-off at 01, hold-off bench | 6 to 11 ns | 7.43 to 9.62 ns | ss_cold |
| Hold-off at 01, whole pixel, shortest and longest (project rows) | 6 to 11 ns | 7.44 to 9.72 ns | ss_cold |
| Hold-off at 01, 20 mismatch samples at tt, each / sigma (project rows) | 6.5 to 10.5 / at most 0.35 ns | 7.37 to 9.14 / 0.412 ns, sigma pending | tt |
| Width of `rst` after the hold-off, pixel / hold-off bench (project rows) | at most 3 ns | 1.39 to 2.58 / 1.41 to 2.59 ns | ss_hot |
| Width of the calibration-end `rst` (project row) | at most 3 ns | 1.07 to 2.14 ns | ss_hot |
| Dead time, `det` rising to `rst` falling, every event (project row) | at most 14 ns | 8.83 to 12.06 ns | ss_hot |
| SPAD charge of a photon 0.6 ns after `rst` rises, 0.6 / 1.2 V excess (project rows) | at most 1 / 2 pC | 0.64 / 1.24 pC | ss_hot |
| SPAD charge from `cal` falling, with a photon 2 ns after it, 0.6 / 1.2 V excess (project rows) | at most 1 / 2 pC | 0.30 / 0.56 pC | ss_hot |
| `pre` and the sense node above the supply, every event after the trim (project rows) | at most 0.1 V | -0.070 / -0.156 V | ss_cold |
| Threshold after trim, trim bench | 115 to 185 mV | 150.5 to 159.0 mV | ss_cold |
| Threshold after trim, 20 mismatch samples at tt | 115 to 185 mV | 150.9 to 175.1 mV | tt |
| Trimmed code from the nearer end, corners / 20 samples (project rows) | at least 3 / 2 | 11 / 5 | ss_cold / tt |
| Threshold with the engine's code, whole pixel | 115 to 185 mV | 148.4 to 156.9 mV | ss_cold |
| Same, copy pixel trimmed by its own engine, 5 mismatch samples (project row) | 115 to 185 mV | 152.5 to 174.5 mV | tt |
| Threshold after a trim with one photon 8 ns before a sample of `det`, `calphoton` (project row), CI of 5879340 | 115 to 185 mV | 146.3 to 155.6 mV | ss_cold |
| Codes that one such photon moves the trim (project row), CI of 5879340 | 0 | 0 | all five |
| Threshold after a trim with one photon 15 to 30 ns before the first deciding sample of the step that tries the final code, `calkept`, 0.6 and 1.2 V (project row), CI of 5879340 | 115 to 185 mV | 150.5 to 173.0 mV (one code moved where the clean trim lies within 3 mV of the reference) | ss_hot |
| Same at tt 1.62 V 125 C / ss 1.98 V 125 C (project rows), CI of 5879340 | 115 to 185 mV | 168.5 / 166.1 mV, no code moved | tt / ss |
| Threshold at code 31 | at most 60 mV | -104.9 to -8.9 mV | fs_hot |
| Highest threshold over the codes | at least 240 mV | 309 to 460 mV | tt |
| Same, 20 mismatch samples at tt (project row) | at least 240 mV | 276.4 mV | tt |
| Threshold at code 31, 20 mismatch samples at fs_hot (project row) | at most 60 mV | 46.8 mV | fs_hot |
| Detector headroom at the trip (project row) | at least 150 mV | 181 mV | fs_hot |
| Pair start-up | at most 300 ns | 204.2 ns | ss_hot |
| Start-up, enable to first detection, CI of 5879340 | at most 4 us | 3.221 us | fs_hot |
| Photons missed or counted twice, corners and 5 mismatch samples | 0 | 0 | all |
| Re-arm margin of the sense node (project row) | at least 50 mV | 96.8 mV | ff_hot |
| Energy of one detection (project row) | at most 3 pJ | 2.41 pJ | ff_hot |
| Static power at tt | at most 15 uW | 13.55 uW | tt |
| Jitter, estimated from .noise, stretch | at most 15 ps | 2.34 ps | tt |
| Model detection delay against the transistors, 0.6 V excess | at most 15 % | 7.4 % | tt |
| Engine's self-checking bench against the model, failures, CI of 5879340 | 0 | 0 (94 cases) | Icarus |
| Unknown outputs after reset | 0 | 0 | Icarus |
| Worst setup or hold slack of the routed engine, 5 % derate, CI of 5879340 | at least 0 ns | 0.160 ns (hold) | ff -40 C 1.95 V |
| Routing, antenna and GDS DRC violations of the routed engine | 0 | 0 | OpenROAD, KLayout |

The first photons after calibration are judged by the `calend` rows above: photons 1, 3 and 10 ns
after the calibration-end `rst` falls take 0.863 to 1.193 ns at 0.6 V excess, with the code held
and with the last bit cleared on the edge that lowers `cal` (tt, the one corner of the five where
the trimmed code is even). `pre` lands 12 to 36 mV under its trip when that `rst` falls.

The re-arm takes its time as follows after the hold-off ends (pixel bench, five corners):
0.2 to 0.4 ns from `ho` to `rst`, 0.2 to 0.4 ns for the anode to fall, then `pre` relaxes with the
coupling switch open and the switch closes 0.5 to 0.9 ns into `rst`, and `rst` falls 1.4 to 2.6 ns
after it rose. `pre` then stands 0 to 71 mV above its rest (`rearm_pre_mv` in the run above),
and the sense node at most a few mV above its own. The coupling switch adds about 0.06 ns to the detection delay at fs_hot (its
channel and junctions on the anode); C_c at 14 x 14 um (was 13 x 13) gives back about 0.02 ns.

Each drawn block has a configuration of its own (`signoff/BLOCK.toml`, tt, ss_cold and ff_hot),
which judges DRC (KLayout and Magic), LVS and one row on the block alone:

| Block | Area | Wiring | Row (extracted) |
|---|---|---|---|
| `bias_dac` | 855 um2 | 187 fF | code 0, code 16, span and sink currents within their bands |
| `bias_pair` | 298 um2 | 43 fF | coupling of an anode step onto `pre` at least 0.8 (0.954 worst) |
| `comparator` | 44 um2 | 9.4 fF | sense step to `det` at most 1.7 ns (1.51 ns at ss_cold) |
| `quench_switch` | 37 um2 | 8.3 fF | `q_on` to anode at 1.2 V into 130 fF at most 1.2 ns (1.04 ns at ss_cold) |
| `reset_switch` | 62 um2 | 12.0 fF | `rst` to anode within 50 mV at most 0.5 ns (0.29 ns at ss_cold) |

Layout pictures are in `doc/layout/` (rendered by `python3 layout/render.py` after `make
layout`). The datasheet is `doc/datasheet.rst`. Open items are listed in `signoff/pending`,
which CI prints.

`make -j8 -k crossings` ran on the commit that opens the coupling switch in calibration for the
short benches: the trim, hold-off, pair start-up and `calend` benches at all twenty combinations
of the five processes, 1.62 and 1.98 V, and -40 and 125 C (passives high). It ran again on the
five-cycle engine (2d965b7), which gave the same figures for those four benches at all twenty,
and the whole pixel, `calphoton` and `calkept` at the eight crossings of earlier runs
(`doc/crossings.rst`, regenerated by `signoff/crossings/table.py`, drawn blocks extracted). Over
the twenty corners the hold-off reads 7.26 to 9.62 ns, the trimmed threshold 151.1 to 168.8 mV,
the threshold at code 31 at most -57.9 mV, the highest threshold over the codes at least 261.2 mV
(ff 1.98 V -40 C), the detector headroom at least 155 mV, the pair start-up at most 250.7 ns (ff
1.98 V 125 C) and both `rst` widths at most 2.59 ns. In `calend` the first photons after
calibration take 0.74 to 1.17 ns at 0.6 V excess (worst fs 1.62 V 125 C), the sense node stays
at least 81.9 mV under its trip and `det` never rises without a photon. At the 1.98 V corners
`pre` lands within about 5 mV of its trip in the worst case (4.3 mV over it at fs 1.98 V -40 C,
5.1 mV over with a photon 20 ns before `cal` falls at fs 1.98 V 125 C and 1.2 V excess), against
12 to 36 mV under it at the five locked corners. At the eight pixel crossings the detection delay
is 0.78 to 1.14 ns at 0.6 V excess (worst fs 1.62 V 125 C), the re-arm margin at least 81.8 mV,
the dead time at most 12.03 ns, the event energy at most 2.49 pJ, the start-up at most 3.221 us,
and no photon is missed or counted twice. In `calphoton` no photon moves the trim at any of the
eight, and the trimmed thresholds read 145.9 to 159.7 mV. In `calkept` (each crossing also run at
1.62 V 125 C and at 1.98 V, both biases) every threshold after trim reads 149.0 to 175.6 mV; a
photon moves the trim by one code only where the clean trim lies within 4.4 mV of the reference.
At ss 1.62 V 125 C with the passives low, and at sf at 1.62 V 125 C and at 1.98 V, the engine
ended one code from the static search (a tie), so the photons came before the wrong step and the
placement rows are missed there (the thresholds are inside the limit). In the first pass the
kernel ended most `calkept` and five `calphoton` runs for want of memory, since each holds about
1.7 GB and `signoff sim` ran six at once; they were rerun with at most two a bench, which the
Makefile now sets. The trim at ff 1.98 V -40 C did not finish within 30 minutes in the earlier
run while the other runs loaded the machine, twice, and was rerun with the crossing
configuration's time-outs doubled (`patience`).

## Mismatch budget

`make mismatch` prints the spread of I_L, I_0, the pair's trip and the hold-off's ramp current,
ramp capacitance and trip over 16 seeds at tt; the budget is in `doc/mismatch.rst`. On the run in
`doc/records/spread.txt` I_0 - I_L spreads by 0.32 uA rms (about 2.9 codes), the pair by 10.0 mV
(about 0.6 code) and the hold-off's ramp current by 6.7 %, which is most of the hold-off's
0.39 ns. `make spread` draws 10,000 model samples with those sigmas, checks that the model's
untrimmed sigma stays within 15 % of the 20 transistor samples and that the trimmed code stays two
codes from either end at four sigma, and fails otherwise.

## Model

`thoquen/model.py` holds the pixel's equations: the static threshold against the code (the EKV
overdrives of the pair's two devices), the engine's search, the detection delay (the anode's
climb, then the sense node's charge from a transfer capacitance and the pair's static excess
current, plus a fixed part), jitter as noise over the anode slope, count loss against photon
rate (a dead time and a reset window), and the threshold spread before and after trim. The
bench `model` fits it at each corner to runs of the blocks through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`: threshold sweeps at eight codes, the excess current with the sense node held,
the anode's load at 1 GHz, anode ramps at six slopes and `.noise` at the trip. It then predicts
the whole pixel's detection delay at 0.6 V excess and compares it with a SPAD run of the whole
pixel in the same bench. The records too long for CI use the model (`doc/records/`, each with
its command):

| Record | What it runs | Result |
|---|---|---|
| `make model` | the model bench at the five corners | delay agreement 6.5 to 8.3 % at 0.6 V; transistors 0.852 to 1.077 ns, 0.864 to 1.093 ns one code higher in threshold |
| `make spread` | 16 `opspread` and 20 `trim` transistor samples, then 10,000 model samples with their sigmas | not rerun on the resized detection path: after trim sigma 4.3 mV (model) and 4.1 mV (transistors), before trim 30.0 and 47.8 mV, on the earlier sizes |
| `make countloss` | the whole pixel on a seeded 50 Mcps train of 96 photons, against the model on the same train | 66 counted by both on this design (dead time 8.85 ns, reset window 1.27 ns at tt); 59 with the 10 ns `rst` |
| `make holdoff` | the hold-off bench at its four settings and five corners | 3.1 to 4.7, 7.7 to 10.3, 14.0 to 17.6 and 24.0 to 30.2 ns |

The count-loss record ran on this design. The model and hold-off records ran on the design before
the coupling switch and were not rerun; the model bench itself runs in CI at five corners (figures
in the table above). `make timing` draws the datasheet's timing diagram from a pixel run at tt.

`make datasheet` draws the datasheet's plots from these records (`doc/plots.py`, needs
matplotlib, which it installs if missing).

## Running it

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice 45 with d_cosim and `ivlng.vpi`, Icarus Verilog, Magic, KLayout, OpenROAD and Yosys with
the OpenROAD flow scripts in `$FLOW_HOME`, the SKY130 kit in `$PDK_ROOT`, and Python 3 with numpy
and pytest. Only a `signoff run` whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means every failure is on the pending list.

On a fresh machine:

```
make pixel    # builds the engine and the layouts, runs the whole pixel at typical, 0.6 and 1.2 V excess
make test     # installs numpy and pytest if missing, then runs the measurement tests
```

`make layout` draws the five blocks into `build/layout/` from their Magic scripts, `make signoff`
runs `signoff run` on every configuration in `signoff/`, and `.ci/run` does the whole of CI:
tools, build, `make test`, `signoff run`, and the pending list. On the 8-core machine the whole
of `.ci/run` took 53 min 11 s of wall time and 243 min of CPU time (user plus system,
`/usr/bin/time`) on a clean clone of 5879340 with an empty HOME, while reruns of crossing benches
(up to four runs at a time) shared the machine for most of it. The planted faults took 16 minutes of it, and most of
the rest is the pixel bench (20 runs) and the calibration benches. By its CPU time a 2-core
machine would take about 122 minutes, over the 100 minutes that CI may take there and far over
the specification's 30-minute aim; this stands in `signoff/pending` (`ci_time`).
`make -j4 crossings`, `make mismatch` and the model's records above run outside CI.

## Pixel ports

| Port | Dir | Level | Function |
|---|---|---|---|
| `anode` | inout | 0 to vdd | SPAD anode |
| `vref` | in | 150 mV | calibration reference, through its own source impedance; loaded by about 0.3 uA while `cal` is high |
| `iref` | out | about vdd - 0.85 V | 1 uA reference sunk by the bench |
| `det` | out | CMOS | high from detection to the start of reset; drives one sky130_fd_sc_hd__buf_2 input placed at the pixel; buffer it there before any longer wire. The detection-delay figures hold for that load. |
| `code4` to `code0` | in | CMOS | DAC code, a larger code gives a lower threshold |
| `cal` | in | CMOS | 1: calibration switch on, quench, reset, keeper and hold-off off; falling fires one `rst` |
| `sel1`, `sel0` | in | CMOS | hold-off setting, 01 nominal |
| `vdd`, `vss` | supply | 1.62 to 1.98 V | one supply |

The engine (`rtl/cal_engine.sv`) holds `cal` high with code 10000, waits 4 cycles and runs 5 SAR
steps of 5 cycles. It samples `det` 100, 200, 300 and 400 ns after each trial code and clears the
bit only when the last three samples are high: `det` can take up to about 140 ns to fall after a
trial code that stops the pixel tripping, and one avalanche at 1.2 V excess can hold it high for
about 135 ns, but not over samples 200 ns apart unless the trial code lies within a few mV of
the reference. `cal` falls after the last decision and `ready` rises one cycle later, 3.15 us
after `enable` at 10 MHz (`make engine`).

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `pixel` | whole pixel and its engine, photons every 170 ns from 0.1 us (some during calibration, one 2 ns after `cal` falls, one inside a hold-off), photons 1, 3, 10 and 30 ns after `rst` falls and one 0.6 ns after `rst` rises made by bench logic from `rst` itself, steps under 0.1 ns over each event after `ready`, and a copy pixel held in calibration, trimmed by an engine of its own and then swept by a slow `vref` ramp | `startup_us`, `count_errors`, `missed`, `extra`, `delay_ns` (worst over every armed photon after `ready`), `quench_rise_ns`, `quench_hold_mv`, `holdoff_ns`, `reset_ns`, `event_energy_pj`, `rearm_pre_mv`, `rearm_margin_mv`, `rearm_photons`, `rearm_gap_ns`, `rearm_gap_min_ns`, `rearm_delay_ns`, `rearm1_delay_ns`, `rst_width_ns`, `dead_time_ns`, `rst_photon_charge_pc`, `rst_photon_delay_ns`, `cal_photon_charge_pc`, `pre_peak_v`, `sense_peak_v`, `pre_over_supply_v`, `sense_over_supply_v`, `idle_power_uw`, `code`, `copy_code`, `trim_threshold_mv` |
| `holdoff` | `holdoff_delay` at 01 (or any setting, for `make holdoff`) fed from the pixel's own `bias_dac`, driven by kit buffers, loaded by the quench, reset and coupling switches | `holdoff_ns`, `rst_width_ns`, `cal_rst_width_ns`, `quench_gap_ns`, `holdoff_again_ns` |
| `trim` | SAR by operating points in one ngspice session, then up and down anode sweeps at the trimmed code, at code 31, at code 10 and at the first code from 0 that trips | `code`, `code_margin`, `threshold_mv`, `headroom_mv`, `threshold_low_mv`, `untrimmed_mv`, `high_code`, `threshold_high_mv` |
| `pairstart` | DAC and pair at code 10000 from a supply ramp, `pre` starting at 0 and at vdd | `settle_ns` |
| `jitter` | trim, then `.noise` at the trip point, input noise over the anode slope of a 0.6 V avalanche | `jitter_ps` (an estimate from `.noise`) |
| `opspread` | bias currents and the pair's trip on ideal currents, for `make mismatch` | `i_l_ua`, `i_0_ua`, `i_u_na`, `i_0_minus_i_l_ua`, `pair_trip_mv` |
| `model` | the model's fits from block runs, and the whole pixel with the SPAD at 0.6 and 1.2 V excess | `delay_ns`, `transistor_delay_ns`, `delay_error_pct`, the fitted parameters, `jitter_ps` |
| `calphoton` | five pixels trimmed by five engines from a 20 ns supply ramp, held in calibration, then swept by a `vref` ramp; pixel 0 sees no photon, pixels 1 to 3 one photon 8 ns before the first, second or third deciding sample of the step after the first cleared bit (placed by bench logic from the code), pixel 4 one photon 8 ns before the last sample of the last step | `threshold_mv` (each pixel), `code` (pixel 0), `code_shift` (each pixel with a photon, codes from pixel 0's), `photon_lead_ns` (photon to its sample's clock edge), `det_settle_ns` (pixel 0, trial code to the last edge of `det`, each step) |
| `calend` | the whole pixel leaving a settled calibration at its last trial code, `cal` and the code through kit buffers, `det` into a flip-flop input and 5 fF; with the code held, with the last bit cleared on the edge that lowers `cal` (where the search clears it), and with a photon 20 ns before `cal` falls; one run without a photon after the calibration-end `rst` for each, and one for each photon 1, 3 and 10 ns after it | `delay_ns` (each photon), `delay1_ns`, `delay3_ns`, `delay10_ns`, `sense_margin_mv` (the sense node's static trip less its highest value within 30 ns after `rst` falls), `false_rises`, `pre_below_mv` (armed level of `pre` less its level as `rst` falls, and 3 and 10 ns later), `pre_under_trip_mv`, `pre_calibrating_mv`, `cal_rst_width_ns`, `code` |
| `calkept` | five pixels trimmed by five engines from a 20 ns supply ramp and held in calibration; the static search gives the code that the engines should find, and pixels 1 to 4 get one photon 15, 20, 25 or 30 ns before the first deciding sample of the step that tries that code; the static threshold of each pixel's code from up and down `vref` sweeps | `threshold_mv` (each pixel), `code` (pixel 0), `codes` and `code_shift` (pixels 1 to 4), `static_code`, `photon_lead_ns` (photon to the first deciding sample of the step that tries pixel 0's code), `det_high_ns` (photon to the fall of `det` after it) |
| `logic` | the engine in Icarus on behavioural pixels whose `det` follows the model's threshold curves 150 ns after each code change, with photons that hold `det` for 140 ns at each of a step's four samples and in seeded trains, and its reset test | `failures`, `reset_unknowns`, `cases` |
| `flow` | the stock sky130_fd_sc_hd OpenROAD flow on the engine (`flow/`), then OpenSTA at ss and ff, -40 and 100 C, with a 5 % derate, antennas, unrouted nets and KLayout DRC of the GDS | `worst_slack_ns`, `violations`, slack at each corner |
| `countloss` | the whole pixel on a seeded photon train, for `make countloss` | `counted`, `model_counted`, `dead_time_ns`, `window_ns` |

`rearm_margin_mv` is the sense-node level at which the copy pixel's first stage trips on its
slow sweep, less the highest sense-node level of the main pixel within 30 ns after `rst` falls.
`event_energy_pj` is vdd times the supply charge of one event over 60 ns above the mean of the
20 ns before it. The event whose `rst` holds a photon is left out of `reset_ns`, `rearm_pre_mv` and
`rearm_margin_mv`. Each figure of `pixel` and `trim` is measured on its own, and one without a value
is printed as `name: no value (reason)` while the others stand. `rst_width_ns` and `dead_time_ns`
(`det` rising to `rst` falling) are printed once for each event after `ready`.

The count starts when `cal` falls. Every photon that finds the excess above 0.1 V fires the SPAD
and must be answered by exactly one rising edge of `det`, within 5 ns of its onset or, if `rst` or
`cal` is high at its onset, within 5 ns of the moment both are low again. A photon inside `rst`
is therefore owed one late detection after `rst` falls, and one that finds the excess at 0.1 V or
below is owed none. `rst_photon_charge_pc` and `cal_photon_charge_pc` are the SPAD's charge from
the onset of the photon inside `rst` and of the photon after `cal` falls until its current last
falls below 50 uA, within 40 ns.

The SPAD model (`benches/spad.sp`) is a switch with 2 kOhm in series and 100 fF on the anode. It
closes on a trigger while the excess is above 0.1 V and opens when the excess falls below 0.1 V,
which is the 50 uA latching current. Measurements are in `thoquen/measure.py` and are tested in
`tests/test_measure.py`; `tests/test_trim_bench.py` runs the trim bench on behavioural cells with
a known answer. `tests/test_model.py` checks the model's equations on known answers,
`tests/test_model_bench.py` the model and count-loss benches' measurements on synthetic
waveforms, `tests/test_logic_bench.py` the engine's bench on the engine and on a planted copy, and
`tests/test_flow_parse.py` the flow's report parsing.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| Hold-off group switch on `sel0` in place of `sel1` | `tests/faults/holdoff_setting_swap.patch` | row holdoff in `signoff/thoquen.toml` (18.19 ns at fs_hot) |
| A detector unit of the pair drawn in the follower's role | `tests/faults/pair_unit_role.patch` | LVS in `signoff/bias_pair.toml` |
| C_c drawn at half its area (9.9 x 9.9 um in place of 14 x 14) | `tests/faults/coupling_half_area.patch` | row detect_delay in `signoff/thoquen.toml` (1.303 ns at fs_hot) |
| The coupling switch ignores `cal`, so S stays closed in calibration and `ccb` is never clamped | `tests/faults/coupling_cal_closed.patch` | row cal_end_detect_delay in `signoff/thoquen.toml` (1.528 ns at fs_hot, `signoff sim` on the patched copy) |
| The engine clears a bit on one sample of `det` | `tests/faults/engine_one_sample.patch` | row logic_bench (10 failures) |
| The engine decides on the first two samples of a step, before `det` has settled | `tests/faults/engine_early_samples.patch` | row logic_bench (48 failures) |

## Repository

`circuits/` one block a file, `rtl/` engine and d_cosim wrappers, `benches/` decks, SPAD model,
post scripts, command benches and the engine's Icarus benches (`benches/logic/`), `flow/` the
OpenROAD flow script and its constraints, `layout/` one Magic script a drawn block and the picture
renderer, `thoquen/` Python measurement, the model and the static decks, `signoff/`
configurations, locked limits copy and pending list (`crossings/` and `records/` hold the runs
kept outside CI), `tests/` pytest, its cases and the planted faults, `doc/` datasheet and its
plots, records, design review, design failures, crossing runs and layout pictures.
