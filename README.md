# jeltia

jeltia is a self-calibrating differential transimpedance front end for the
1.25 Gb/s optical receiver of an SFP transceiver in SKY130, on the 1.8 V
rail that it shares with the framer logic. The photodiode (200 fF) drives
INP, and a matching dummy on the same cathode node drives INN, so supply
noise coupled through the two capacitances arrives in common mode.

The input stage is a low-threshold common-gate pair with capacitor
cross-coupling: each gate is driven from the opposite source through a
0.5 pF MIM capacitor, which raises the input transconductance by about
(1 + A), A = Cc/(Cc + Cgs). A resistor-loaded postamp and low-threshold
NMOS source followers follow. A 6-bit PMOS current DAC nulls the offset. Its
cells take their gate from a local diode fed by the bias, sit on a filtered
rail, and carry a half unit that flows into IOP during the search and into
ION once DONE rises. A successive-approximation search in SystemVerilog
reads a StrongARM comparator on the outputs after power-up and then freezes
the code.

```
 cathode (VDD)
   |        |
  PD 200f  dummy 200f
   |        |
  INP      INN ---+--[tia_input: CCC common gate]--[postamp]--[buffer]--+-- OUTP/OUTN
   |        |     |   RD = 1.3 k loads            RL loads    followers  |   (100 fF each)
   +--------+-----+                                                     |
            ^                                                           v
        [dac: 6-bit PMOS, 0.73 uA unit, half unit by DONE] <-- D[5:0] --[cal_sar.sv]<-- [comparator]
            ^ IDAC                                      ^   ^    strobe -->
 [bias: constant-gm, start-up] -> every block     CLK 50 MHz, RST_N  -> DONE
```

## 1. Results

The figures in this section come from the CI run of commit 9290ba5 on a
clean clone (2026-12-25, two cores), whose `signoff run` ended SIGNOFF
OPEN on `signoff/jeltia.toml` with only listed misses, SIGNOFF PASS on
`signoff/crossings.toml` and `signoff/postamp.toml`, and SIGNOFF OPEN on
`signoff/tia_input.toml`. tia_input and postamp are drawn, and every bench
simulates their netlists extracted by Magic (capacitance). The bias,
buffer, DAC, comparator and DC loop are schematic netlists with estimated
loads of the routes between blocks. Only the model rows come from the
model, whose parameters are simulated in the same run on the same
netlists. The datasheet, `doc/datasheet.rst`, gives the optical range
and the curves.

The table below gives the worst figure over the corners (tt, slow_hot,
slow_cold, fast_cold) and, where the row asks for it, over the fixed-seed
mismatch samples.

| Row                                  | Limit          | Worst       | Where                 | Status  |
|--------------------------------------|----------------|-------------|-----------------------|---------|
| Differential transimpedance at 100 MHz, photodiode on INP | 64 dBOhm min | 70.2 dBOhm | fast_cold | met |
| -3 dB bandwidth, first fall of 3 dB below the 100 MHz transimpedance | 600 MHz min | 655 MHz | slow_hot | met |
| Output noise from 1 MHz to 1 GHz over the 100 MHz transimpedance, DAC at mid-code | 450 nA max | 287 nA | slow_hot | met |
| Largest VDD to differential output gain from 1 MHz to 200 MHz | -25 dB max | -28.4 dB | slow_cold, sample 16 | met |
| Largest overshoot of OUTP-OUTN and of INP-INN for a 20 uA photocurrent step into INP | 10 % max | 4.22 % | slow_hot | met |
| Every bias branch current within 1% of final after the supply ramp ends, 10 ns and 10 us ramps | 300 ns max | 203 ns | slow_cold ramp_ns=10 | met |
| Eye height after power-up and calibration, PRBS7 at 1.25 Gb/s, 20 uA pp | 20 mV min | 72.2 mV | tt | met |
| Eye height after power-up and calibration, PRBS7 at 1.25 Gb/s, 20 uA pp | 20 mV min | 57.6 mV | fast_cold, sample 1 | met |
| Differential output offset after calibration, comparator offset included | 15 mV max | 7.36 mV | fast_cold, sample 7 | met |
| 50 MHz clock cycles from reset release to calibration done | 64 cycles max | 42 cycles | tt, sample 1 | met |
| Supply power after calibration, no light | 14 mW max | 6.24 mW | tt | met |
| Model bandwidth against the transistor netlist at the same corner | 10 % max | 3.94 % | slow_hot | met |
| Worst residual offset of 10000 model calibrations across the DAC range, comparator noise included | 15 mV max | 9.45 mV | slow_hot, sample 8 | met |
| Self-checking bench of the calibration logic around the front-end model | 0 failures max | 0 failures | tt | met |
| Outputs left unknown after reset in Icarus | 0 outputs max | 0 outputs | tt | met |
| Detailed-route violations of the calibration logic on sky130_fd_sc_hd | 0 violations max | 0 violations | tt | met |
| Worst setup slack at the slow and fast corners, 5% derate, 50 MHz | 0 ns min | 6.74 ns | tt | met |
| Worst hold slack at the slow and fast corners, 5% derate | 0 ns min | 0.214 ns | tt | met |
| Input-referred noise, stretch goal | 350 nA max | 287 nA | slow_hot | met, stretch |
| Offset before calibration, reported | none | 52.2 mV | over 40 samples | reported |
| Model sensitivity at 1e-12, PRBS7, stretch | 5 uA pp max | 5.80 uA pp | slow_hot | missed, stretch |
| Plain stage without Cc, transimpedance and noise, reported | none | 71.7 dBOhm, 297 nA | tt | reported |

The project adds rows of its own, in the same run (the light rows are in
section 6).

| Row                                    | Limit       | Worst     | Where                 | Status  |
|----------------------------------------|-------------|-----------|-----------------------|---------|
| Comparator offset at the core's own output common mode, over the mismatch samples | 3 mV max | 1.32 mV | slow_hot, sigma of 10 samples | met |
| Decisions right at 2 mV either side of the sample's own offset, read a cycle after the strobe falls | 1 min | 1  | tt, sample 1 | met |
| Output offset with the code trimmed at the corner's temperature and held at the other end of -40 to 85 C | 15 mV max | 3.7 mV | slow_cold, sample 6 | met |
| Largest VDD to differential output gain from 1 MHz to 200 MHz at the held code | -25 dB max | -33.9 dB | slow_hot, sample 3 | met |
| Smallest \|VDS\| - \|VDSAT\| of the signal path, the bias outputs and the DAC sources, at the calibrated code | 100 mV min | 111 mV | slow_cold, sample 6 | met |
| Largest step of a DAC bit in the model's table against its binary weight, DONE low and high | 10 % max | 2.24 % | slow_cold | met |

`signoff run signoff/crossings.toml` runs the shortest benches and the
light rows at four crossings of process, supply, temperature and passives
(slow_cold is a corner of the main run). It ends SIGNOFF PASS: saturation margin 52.6 mV against 50 mV
(ss, 1.62 V, 85 C, low passives, sample 8), transimpedance 69.9 dBOhm,
bandwidth 627 MHz (ff, 1.62 V, 85 C, high passives), noise 344 nA,
overshoot 4.24 %, start-up 203 ns, every comparator decision right, and
the light rows: offsets of 2.92 and 7.40 mV with light after dark and light
searches, the eyes at 11, 150 and 600 uA at 49.1 mV and 0.963 UI at least,
their lowest reverse bias 0.896 V (ss, 1.62 V, 85 C, low passives), and the
eyes at the edges of the HL band at 194 mV and 0.963 UI at least.
The full table of the crossings is in `doc/crossings.rst`.

The drawn blocks pass their own sign-off, each with one row on the block
alone with its real loads, extracted: `signoff/tia_input.toml` (stage
transimpedance 60.8 dBOhm at fast_cold against 60; stage bandwidth 763 MHz
at slow_hot against 800, listed in `signoff/pending`, so it ends SIGNOFF
OPEN) and `signoff/postamp.toml` (gain 10.6 dB against 9, bandwidth
4321 MHz against 3500, SIGNOFF PASS). Both pass drc, lvs and pex.

The comparison of the plain stage and the dummy steps below come from
`signoff sim` runs of an earlier netlist, before the DC loop and the
high-light mode were added, and have not been rerun since.

The plain stage, the input stage with both Cc and both RG removed and its
gates on the VBCG line itself, with the same devices, currents, comparator
load and route estimates, is compared below without mismatch, schematic
against schematic (`signoff sim signoff/jeltia.toml plain|ac|noise|psr
--corner C --samples 0 --schematic`), with the extracted figures of the
cross-coupled stage in brackets. Both stages are trimmed by their own
comparator first, except the cross-coupled noise, which is taken at
mid-code as the noise row asks (code 31 against 32, no mismatch).

| Corner    | Zt, plain (dBOhm) | Zt, CCC       | BW, plain (MHz) | BW, CCC (MHz) | Noise, plain (nA) | Noise, CCC (nA) | Supply, plain (dB) | Supply, CCC (dB) |
|-----------|-------------------|---------------|-----------------|---------------|-------------------|-----------------|--------------------|------------------|
| tt        | 71.79             | 71.78 (71.77) | 913             | 991 (847)     | 300               | 293 (287)       | -59.9              | -59.9 (-59.9)    |
| slow_hot  | 73.12             | 73.11 (73.02) | 796             | 860 (736)     | 305               | 294 (288)       | -56.1              | -56.1 (-56.2)    |
| slow_cold | 73.00             | 72.99 (72.87) | 858             | 919 (785)     | 250               | 244 (239)       | -54.9              | -54.9 (-54.9)    |
| fast_cold | 70.23             | 70.21 (70.27) | 1061            | 1153 (986)    | 291               | 288 (284)       | -62.4              | -62.2 (-62.4)    |

At equal currents the cross-coupling buys 7 to 9 % of bandwidth and 1 to
3.5 % less input-referred noise at every corner, and a lower input
impedance. It does not buy transimpedance or supply rejection.

The supply rejection rests on the dummy matching the photodiode. With the
dummy at 220 fF instead of 200 fF (`make psr-dummy`, slow_hot, 20 samples,
tia_input and postamp extracted) the worst supply gain is -21.3 dB and every
sample misses -25 dB, so a 10 % difference is already too much. The make
target exits with an error for that reason. The datasheet will state the
matching needed.

Every item that is not met stands in `signoff/pending` with its reason:
the sensitivity and the 6 uA RSSI stretch rows, four light rows of
`signoff/jeltia.toml` (the bandwidth margin, the reverse bias on the light
step before HL rises, and the supply gain and the saturation margin under
600 uA), the stage bandwidth of tia_input, and the link run with light,
not built yet. The design review of the plan and the cases found since
are in `doc/design_review.rst`, and each design failure has a short note in
`doc/notes/`.

## 2. Use

Two commands do all the set-up and the work on a fresh machine:

| Command     | What it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make demo` | builds the gm/ID tables, the logic and the drawn blocks, then runs the whole circuit at tt (the link bench) and prints its figures |
| `make test` | everything CI runs before sign-off: the builds, the pytest suite and the check that the generated PRBS7 source is current |

`.ci/run` installs the Python packages it uses (NumPy, pytest, gdstk),
runs `make test`, runs `signoff run` whole on each configuration in
`signoff/`, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR.

The project needs `signoff`, the sign-off command installed on this
machine, besides ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic,
GNU make, Python 3 with NumPy, pytest and gdstk, the OpenROAD flow scripts
under `$FLOW_HOME` with their OpenROAD and Yosys, and the SKY130 PDK under
`$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

The whole of `.ci/run` on a clean clone of commit 9290ba5, with an empty
HOME, `../shared` beside it and under `taskset -c 0,1` (two cores), took
76 min 7 s of wall time and 146 core-minutes of user time (8759 s), and
ended green. Of that, the rows of `signoff/crossings.toml` took 512 s, the
rows of `signoff/jeltia.toml` 3587 s and its six planted faults 393 s,
`signoff/postamp.toml` 20 s and `signoff/tia_input.toml` 24 s, which leaves
about a minute for `make test`. The high-light mode added the `hl` bench,
the set and clear points and two eyes to the eye bench, and a sixth fault.
Against that, the link and eye benches put a grid of time points over the
bits that they read instead of a step limit over the whole run, and the
comparator trials of the comparator bench and the model deck are read
4.5 ns after the strobe instead of 19.5 ns. Before and after those
changes, the link at tt (three samples) gave the eye height within 0.3 mV
and the offset within 0.04 mV; at fast_cold nine of ten samples kept their
offset within 0.3 mV, but sample 7 moved from 4.90 to 7.36 mV, the worst
of the offset row in this run, so the release and the search that the link
simulates are not independent of the step there. The eye bench at tt, slow_hot and
ss_1v62_hot_rclow gave the openings within 4.3 mV, the widths within one
step of 0.0125 UI and the reverse bias within 1 mV, and the comparator
offsets of four samples at fast_cold and the model's comparator offset at
fast_cold did not move. A CI run of commit 925b4cf, with the grids but
not the shorter comparator reads, was stopped partway through the rows of
`signoff/jeltia.toml`, because its bench times put the whole run near 93
minutes. The core-seconds of each bench in the green run are given below,
from `make times RUN="build/signoff/crossings build/signoff/jeltia"` (the
time from each deck to its log, so each run's start-up is counted).

| Configuration | Bench | Runs | Seconds a run | Core-seconds |
|---|---|---|---|---|
| crossings | ac | 4 | 9 | 37 |
| crossings | comparator | 10 | 15 | 154 |
| crossings | eye | 4 | 109 | 438 |
| crossings | headroom | 10 | 8 | 83 |
| crossings | light | 4 | 18 | 71 |
| crossings | noise | 4 | 2 | 7 |
| crossings | psr | 4 | 16 | 64 |
| crossings | startup | 4 | 5 | 18 |
| crossings | step | 4 | 29 | 117 |
| jeltia | ac | 4 | 10 | 40 |
| jeltia | comparator | 40 | 17 | 671 |
| jeltia | eye | 4 | 112 | 447 |
| jeltia | flow | 1 | 87 | 87 |
| jeltia | hl | 4 | 40 | 162 |
| jeltia | light | 40 | 22 | 863 |
| jeltia | lightstep | 4 | 20 | 81 |
| jeltia | link | 41 | 11 | 443 |
| jeltia | logic | 1 | 6 | 6 |
| jeltia | lowcut | 4 | 11 | 45 |
| jeltia | model | 44 | 56 | 2460 |
| jeltia | noise | 8 | 2 | 14 |
| jeltia | plain | 4 | 8 | 31 |
| jeltia | psr | 81 | 19 | 1527 |
| jeltia | reset | 1 | 0 | 0 |
| jeltia | startup | 8 | 12 | 99 |
| jeltia | step | 4 | 29 | 115 |
| all | | | | 8077 |

Records too long for CI are make targets, each writing its table into
`doc/records/` only when every run of it gave its figures:

| Command              | Record                                                         |
|----------------------|----------------------------------------------------------------|
| `make drift-sweep`   | code trimmed at each corner and held from -40 to 85 C, 10 samples a corner (`drift_sweep.rst`) |
| `make dummy-steps`   | supply gain at slow_hot with the dummy 180 to 220 fF, transistors and model (`dummy_steps.rst`) |
| `make model-records RUN=...` | calibration residual over 100 seeds a sample, PRBS7 eyes and sensitivity, from the model runs of a signoff run (`model.rst`) |
| `make plots RUN=...` | the datasheet curves `doc/curve_*.png` (needs matplotlib, which CI does not install) |
| `make flow`          | the OpenROAD flow of cal_sar and `doc/cal_sar_layout.png` (KLayout's Python) |

`scripts/characteristics.py RUN LABEL` writes the datasheet's table of
electrical characteristics (`doc/records/characteristics.rst`) from a
signoff run.

## 3. Blocks

The table lists the blocks. Each is a hand-written SPICE subcircuit in
`spice/` with the reason for each size beside the device, except the logic,
which is SystemVerilog run in co-simulation.

| Block        | File                   | Contents                                                        |
|--------------|------------------------|-----------------------------------------------------------------|
| bias         | spice/bias.spice       | beta multiplier on res_high_po, start-up with pull-downs on VBP and IDAC, PMOS mirror outputs, NMOS sink IDAC |
| tia_input    | spice/tia_input.spice  | low-threshold CG pair, 2 x 0.5 pF MIM Cc, 40 kOhm RG, 1.3 kOhm RD, degenerated sinks, gate-bias replica; in HL a second pair of sinks, RD twins behind PMOS switches and a quarter of the replica (drawn) |
| postamp      | spice/postamp.spice    | NMOS pair, res_high_po loads, tail sink (drawn)                 |
| buffer       | spice/buffer.spice     | low-threshold NMOS source followers with sinks                  |
| dac          | spice/dac.spice        | filtered cell rail, local diode, 6 binary PMOS bits of unit half cells, half unit steered by DONE, steering switches |
| comparator   | spice/comparator.spice | PMOS-input StrongARM, NOR set-reset latch                       |
| cal_sar      | rtl/cal_sar.sv         | wait 24 cycles, 3 cycles a bit, freeze and done                 |
| dcloop       | spice/dcloop.spice     | averaged outputs, integrator with slew boost, INP sink, INN sink by a starved twin, RSSI copy with its drain held at INP, held-off copies, input hold, HL detector with hysteresis |
| top level    | spice/jeltia.spice     | jeltia_core (analog) and jeltia (with spice/cal_logic.spice)    |

Inside the core, dcloop drives one port of tia_input that does not leave the
part, given in the following table.

| Port | From   | To        | Function                                                        |
|------|--------|-----------|-----------------------------------------------------------------|
| HL   | dcloop | tia_input | high-light mode: high from the set point of the INP sink current until its clear point, low while DONE is low |

`spice/cal_logic.spice` runs `cal_sar` in Icarus through d_cosim behind
the wrapper `rtl/cal_sar_cosim.sv`, with 100 ps bridges and a
sky130_fd_sc_hd inverter on every output. The decks include it and the top
level. It is not a listed cell, because signoff expands `$ROOT` (the path
of the compiled logic) only in files that a deck includes.

The blocks were sized from gm/ID tables built by `scripts/gmid.py` from
ngspice sweeps (`make gmid`, summary in `doc/gmid_summary.txt`).

## 4. Layout

`layout/devices.tcl` draws every device of tia_input and postamp with
Magic's generators, and `layout/draw.py` (gdstk) places and wires them into
`build/gds/tia_input.gds` and `build/gds/postamp.gds`. `make layout` builds
both, and the GDS is never committed. The CG pair and the sinks sit in two
mirrored rows of common-centroid units with dummies at the ends, RD and RL
are interdigitated between dummies, the two Cc are mirror images wired to
the opposite sources by routes of equal length, and the postamp pair is
common-centroid. tia_input is 51.9 x 58.8 um and postamp 32.3 x 21.9 um.
`layout/plot.py` made `doc/tia_input_layout.png` and
`doc/postamp_layout.png`.

## 5. Benches

Every bench drives the photodiode model (a current source and 200 fF from
the cathode node to INP) with 100 fF of pad, and a matching 200 fF and
100 fF on INN, with the cathode node on VDD (`benches/fixture.inc`).
The ac, step, psr, drift, headroom and plain benches first trim their
sample as the SAR does (`benches/trim.inc`): most significant bit first, a
bit kept while the comparator circuit, strobed once in a 20 ns transient at
that corner, reports OUTP above OUTN. They then raise DONE, stop the
strobe and measure the part at that code, as do the drawn blocks' own
benches. The noise bench holds mid-code, the startup bench the power-up
state, and the link bench runs the logic itself.
The blocks, simulator settings and benches are listed once in
`benches/benches.toml`, which every configuration includes. The figures
are computed by `jeltia/post.py` from the tables that the decks write, with
the measurements in `jeltia/measure.py` and their tests in `tests/`.

| Bench      | Deck                 | Figures                                                         |
|------------|----------------------|-----------------------------------------------------------------|
| ac         | benches/ac.sp        | zt_db, bw_mhz at the code that the sample's own trim picks      |
| noise      | benches/noise.sp     | irn_na (.noise on the sparse solver, DAC at mid-code)           |
| psr        | benches/psr.sp       | supply_gain_db, code and the residual at the trimmed code; margin_mv; held_offset_mv and held_supply_gain_db at the other end of -40 to 85 C; reverse_bias_v with DONE low and 1.1 mA; under DC light after the dark search: light_offset_mv, rssi_error_db, rssi_error_6ua_db, light_margin_mv, light_supply_gain_db, and power_light_mw at 600 uA |
| light      | benches/light.sp     | offset_mv after a search with 45 and then 600 uA of light, light on and off |
| lowcut     | benches/lowcut.sp    | low_corner_khz, peaking_db, phase_deg (the lower) and phase_high_deg (the higher) at 11 and 600 uA |
| lightstep  | benches/lightstep.sp | settle_us after a 10 % light step at 150 and 600 uA              |
| eye        | benches/eye.sp       | eye_opening_mv, eye_width_ui about a zero threshold at 11, 150 (LL) and 600 uA, band_opening_mv, band_width_ui in LL at 0.98 of the HL set point and in HL at 1.02 of its clear point (hl_set_ua, hl_clear_ua, found by bisection with the mode held), reverse_bias_v, rssi_pattern_db; the 600 uA eye fails where the RSSI moved more than 0.1 dB over the microsecond before it (rssi_hold_db), PRBS7 at ER 9 dB |
| hl         | benches/hl.sp        | hl_changes_up, hl_changes_down, settle_us on light steps from 100 to 400 uA and back with 10 ns edges, acquire_us after DONE rises at the end of a search with 600 uA, reverse_bias_v over both |
| step       | benches/step.sp      | overshoot_pct (worst of OUTP-OUTN and INP-INN), cm_peak_mv, at the trimmed code |
| startup    | benches/startup.sp   | settle_ns of every bias branch, IDAC and the DAC MSB cell, whole core at mid-code |
| headroom   | benches/headroom.sp  | margin_mv (smallest saturation margin, and the device), common modes and offsets at the trimmed code, at the crossings |
| comparator | benches/comparator.sp| offset_mv and decisions at plus and minus 2 mV, at the core's own output common mode |
| link       | benches/link.sp      | eye_height_mv, offset_mv, offset_precal_mv, cal_cycles, power_mw |
| plain      | benches/plain.sp     | zt_db, bw_mhz, irn_na, supply_gain_db of the stage without cross-coupling |
| ktc        | benches/ktc.sp       | kT/C of a res_high_po and 1 pF, the known answer for .noise     |
| bias_dc    | benches/bias_dc.sp   | supply sensitivity of the reference current and of IDAC         |
| cal_logic  | benches/cal_logic.sp | SAR in co-simulation against a stand-in comparator              |
| dac_step   | benches/dac_step.sp  | code step and range of the DAC on the whole core                |

| model      | jeltia/model_bench.py | bw_error_pct, cal_residual_mv, sensitivity_uapp, dac_bit_error_pct (each bit's step against its binary weight) and the model's parameters, from benches/model_chain.sp, model_noise.sp and model_comparator_noise.sp |
| logic      | rtl/tb/run.sh logic  | failures of the self-checking bench of cal_sar around a behavioural front end |
| reset      | rtl/tb/run.sh reset  | unknown_outputs after reset, from unknown register contents     |
| flow       | flow/run.sh          | route_violations, setup_slack_ns, hold_slack_ns of the stock OpenROAD flow |
| drift_sweep | benches/drift_sweep.sp | offset of the trimmed code held at -40, -20, 0, 27, 50 and 85 C |

No row uses bias_dc, cal_logic, dac_step, ktc or drift_sweep, so `signoff
run` skips them. They are
run one corner at a time with `signoff sim signoff/jeltia.toml BENCH
--corner CORNER`, and the kT/C deck also runs under pytest
(`tests/test_ktc.py`), which checks it against kT/C within 2 %.

Seven faults are planted as patches in `tests/faults/` and run by
signoff; the figures under each come from the CI run of commit 9290ba5
(extracted tia_input and postamp, the model for the DAC fault). In
`signoff/jeltia.toml`: the DC loop's averaging resistors exchanged, so the
loop's sense is reversed (aimed at the light_phase row; the loop rails and
the phase at the bottom of the sweep is 0 degrees at every corner), the
hysteresis switch of the HL detector driven by HL instead of its
complement (hl_changes_up row, 3 to 9 changes against exactly 1), the
coupling capacitors returned to their own sources in the netlist and the
drawing alike (bandwidth row, 188 MHz at slow_hot), the bias start-up
pull-down left out (startup row, 2100 ns), bit 4 of the DAC built with
half its cells (the model's dac_bit_weight row, which has no samples:
45 % at slow_cold against 10 %) and the next trial bit of cal_sar never
set (logic_bench row, 20797 failures). In `signoff/tia_input.toml`: one
Cc drawn with its plates exchanged (caught by lvs). Every fault runs alone
and reruns its row at every corner, so each is aimed at a row without
mismatch samples.

## 6. Light

A DC loop (`spice/dcloop.spice`) removes the average photocurrent of the
1000BASE-LX and -SX receive range (about 11 to 600 uA at 0.9 and 0.6 A/W)
and reports it at the port RSSI, a tenth of the INP sink's current sourced
into an external resistor (10 kOhm on the benches). One integrator of the
averaged OUTP - OUTN (a low-threshold PMOS pair in weak inversion on 10 pF
to VSS, with a slew boost outside a band of about 60 mV) drives a
degenerated low-threshold NMOS sink on INP, and through a starved twin of
that sink a sink of up to about 100 uA on INN, so only one of them
conducts. While DONE is low the integrator is off, a limited charge holds
its node where the INP sink carries about 0.5 uA, and an amplifier holds
INP with its own NMOS against the ones of the brightest light.

The overload means is a gain step, the high-light mode (HL). A detector on
a twentieth of the INP sink current, with thresholds mirrored from the CG
sink reference, raises HL above its set point and lowers it below its
clear point; HL is held low while DONE is low. In HL a second pair of
sinks, switched at their gates, doubles the CG current, twins behind PMOS
switches keep OUTP1 and OUTN1 at their DC level, a quarter of the VBCG
replica is switched off, and one more unit of integrator tail holds the
loop's speed. The stage's transimpedance steps down by 9.8 dB at tt and
8.7 dB at slow_cold (`doc/notes/tia_high_light.rst`). The history of the
cuts is in `doc/notes/high_light_first_cut.rst`,
`doc/notes/high_light_second_cut.rst` and
`doc/notes/high_light_third_cut.rst`, and the design review
(`doc/design_review.rst`, sections 7 to 10) gives the faults found and the
rows that cover them. The RSSI reads the light only after a search in the
dark, and a host requests a new search with RST_N. The model covers the
dark mode only.

The figures below come from the same CI run of commit 9290ba5, tia_input
and postamp extracted, the other blocks schematic.

| Row                                                        | Limit        | Worst       | Where                | Status  |
|------------------------------------------------------------|--------------|-------------|----------------------|---------|
| Output offset with 0, 11 and 600 uA of DC light, after a search in the dark | 15 mV max | 3.97 mV | slow_hot, sample 10 | met |
| Output offset after a search with 45 or 600 uA of light, light on and then off | 15 mV max | 4.67 mV | slow_hot, sample 9 | met |
| Photodiode reverse bias VDD - V(INP) with DONE low and 1.1 mA of light | 0.8 V min | 0.848 V | slow_hot, sample 7 | met |
| Eye about a zero threshold, PRBS7 at ER 9 dB, 11, 150 and 600 uA average | 20 mV min | 51.9 mV | fast_cold | met |
| Eye width about a zero threshold, PRBS7 at ER 9 dB, 11, 150 and 600 uA average | 0.75 UI min | 0.975 UI | tt | met |
| Lowest photodiode reverse bias VDD - V(INP) in the eye runs | 0.8 V min | 0.942 V | slow_hot | met |
| Low corner of the transimpedance at 11 and 600 uA of DC light, the higher | 1000 kHz max | 441 kHz | fast_cold | met |
| Rise of the transimpedance over its 100 MHz value below 10 MHz | 1 dB max | 0.99 dB | fast_cold | met |
| Phase of the transimpedance at the low corner, the lower of 11 and 600 uA | 20 degrees min | 46.6 degrees | slow_hot | met |
| Phase at the low corner, the higher of 11 and 600 uA; a first-order high pass leads by 90 degrees at most | 90 degrees max | 52.6 degrees | fast_cold | met |
| OUTP - OUTN within 1 mV after a 10 % light step at 150 and 600 uA | 5 us max | 3.48 us | slow_hot | met |
| Bandwidth with a margin of 100 MHz over the locked row, for the drawings still to come | 700 MHz min | 655 MHz | slow_hot | missed |
| Output offset after calibration with a margin of 7 mV under the locked row | 8 mV max | 7.36 mV | fast_cold, sample 7 | met |
| Eye about zero in LL at 0.98 of the HL set point and in HL at 1.02 of its clear point, PRBS7 at ER 9 dB | 20 mV min | 223 mV | fast_cold | met |
| Eye width about zero in LL at 0.98 of the set point and in HL at 1.02 of the clear point | 0.75 UI min | 0.963 UI | slow_hot | met |
| Changes of HL on a light step from 100 to 400 uA | exactly 1 | 1  | tt | met |
| Changes of HL on the step back from 400 to 100 uA | exactly 1 | 1  | tt | met |
| OUTP - OUTN within 1 mV after the steps from 100 to 400 uA and back, 10 ns edges | 5 us max | 4.77 us | slow_hot | met |
| OUTP - OUTN within 1 mV after DONE rises at the end of a search with 600 uA of light | 10 us max | 4.62 us | slow_hot | met |
| Lowest photodiode reverse bias VDD - V(INP) over those steps and the acquisition | 0.8 V min | 0.741 V | slow_hot | missed |
| RSSI error, 10 log10(10 RSSI / average), 20 to 600 uA of DC light | 1 dB max | 0.947 dB | fast_cold, sample 4 | met |
| RSSI error at 6 uA of DC light (stretch) | 1.5 dB max | 2.01 dB | fast_cold, sample 4 | missed, stretch |
| RSSI averaged over the 600 uA PRBS7 against its DC reading | 0.5 dB max | 0.239 dB | slow_cold | met |
| Largest VDD to differential output gain from 1 MHz to 200 MHz with 600 uA of DC light | -25 dB max | -24 dB | slow_cold, sample 7 | missed |
| Smallest \|VDS\| - \|VDSAT\| of the signal path, bias outputs, DAC sources and DC loop, 11, 150 and 600 uA | 100 mV min | 53.6 mV | slow_hot, sample 9 | missed |
| Output noise from 1 MHz to 1 GHz over the 100 MHz transimpedance, 11 uA of light, DAC at mid-code | 450 nA max | 292 nA | slow_hot light_ua=11 | met |
| Power from the supply with 600 uA of DC light, photocurrent included | 14 mW max | 9.46 mW | tt | met |

The set and clear points of HL, read by the eye bench, are a set point of
230 uA and a clear point of 143 uA of average photocurrent at tt (2.07 dB of hysteresis), and
169 to 320 uA and 103 to 201 uA over the corners and crossings (2.02 to
2.15 dB).
The datasheet's section 6 gives them in optical power. The rows still
open are listed in `signoff/pending` with their figures and reasons.
