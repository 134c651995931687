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

The figures in this section come from the CI run of commit 3f34337, before
the DC loop of section 6 was added to the core. The DC loop adds input
capacitance and bias loads, so some of these figures have moved. The CI
run with the loop in place is not yet recorded here, and the light rows
are not yet in this table (listed in `signoff/pending`).

The table below gives the worst figure over the corners (tt, slow_hot,
slow_cold, fast_cold) and, where the row asks for it, over the fixed-seed
mismatch samples. Every figure comes from `signoff run signoff/jeltia.toml`
in the CI run of commit 3f34337 on a clean clone (2026-12-24), which ended
SIGNOFF PASS. tia_input and postamp are drawn, and every bench simulates
their netlists extracted by Magic (capacitance). The bias, buffer, DAC and
comparator are schematic netlists with estimated loads of the routes
between blocks, as the specification draws only the input stage and the
postamp. Only the three model rows come from the model, whose parameters
are simulated in the same run on the same netlists. The datasheet,
`doc/datasheet.rst`, gives minimum, typical and maximum of every row from
the same run, with the curves and the application notes.

| Row                                  | Limit          | Worst       | Where                 | Status  |
|--------------------------------------|----------------|-------------|-----------------------|---------|
| Transimpedance at 100 MHz            | 64 dBOhm min   | 70.3 dBOhm  | fast_cold             | met     |
| Bandwidth (-3 dB)                    | 600 MHz min    | 736 MHz     | slow_hot              | met     |
| Input-referred noise, 1 MHz to 1 GHz | 450 nA max     | 288 nA      | slow_hot              | met     |
| Supply to differential output, at each sample's calibrated code | -25 dB max | -31.8 dB | slow_cold, sample 1 | met |
| Step overshoot (OUTP-OUTN, INP-INN)  | 10 % max       | 4.2 %       | slow_hot              | met     |
| Bias start-up on the whole core, 10 ns and 10 us ramps | 300 ns max | 202 ns | slow_cold, 10 ns ramp | met |
| Eye height at tt (function_typical)  | 20 mV min      | 74.2 mV     | tt                    | met     |
| Eye height, 10 samples a corner      | 20 mV min      | 61.2 mV     | fast_cold, sample 1   | met     |
| Offset after calibration             | 15 mV max      | 6.1 mV      | slow_hot, sample 2    | met     |
| Offset before calibration (reported) | none           | 40.5 mV     | over 40 samples       | stretch |
| Calibration time                     | 64 cycles max  | 42 cycles   | every sample          | met     |
| Power at tt                          | 14 mW max      | 6.18 mW     | tt                    | met     |
| Noise, stretch                       | 350 nA max     | 288 nA      | slow_hot              | met     |
| Model bandwidth against the transistor chain | 10 % max | 2.8 %  | slow_hot              | met     |
| Model calibration residual, 10000 offsets a sample | 15 mV max | 8.9 mV | slow_hot, sample 5 | met |
| Model sensitivity at 1e-12, stretch  | 5 uA pp max    | 5.87 uA pp  | tt (4.73 at slow_cold) | missed, stretch |
| Logic bench failures                 | 0              | 0 of 112126 checks | one run        | met     |
| Reset test, unknown outputs          | 0              | 0 of 2784 edges | one run           | met     |
| Route violations of cal_sar          | 0              | 0           | stock flow, sky130_fd_sc_hd | met |
| Setup slack, slow and fast, 5 % derate | 0 ns min     | 6.74 ns     | slow (ss, 100 C)      | met     |
| Hold slack, slow and fast, 5 % derate  | 0 ns min     | 0.21 ns     | fast (ff, -40 C)      | met     |

The project adds rows of its own, in the same run. The first two hold a
code trimmed at the corner's temperature and kept at the other end of
-40 to 85 C.

| Row                                    | Limit       | Worst     | Where                 |
|----------------------------------------|-------------|-----------|-----------------------|
| Offset at a held code                  | 15 mV max   | 11.6 mV   | slow_cold, sample 1   |
| Supply gain at a held code             | -25 dB max  | -32.1 dB  | slow_cold, sample 1   |
| Comparator offset sigma at the core's own output common mode | 3 mV max | 2.0 mV | slow_hot, 10 samples |
| Comparator decisions at plus and minus 2 mV beyond its offset | all right | all right | every sample |
| Saturation margin, signal path, bias outputs, DAC sources | 100 mV min | 125 mV | tt, sample 3 |

`signoff run signoff/crossings.toml` runs the shortest benches at four
crossings of process, supply, temperature and passives (slow_cold is a
corner of the main run). It ends SIGNOFF PASS: saturation margin 57 mV
against 50 mV (ss, 1.62 V, 85 C, low passives, sample 9), transimpedance
69.95 dBOhm, bandwidth 702 MHz (ff, 1.62 V, 85 C, high passives), noise
344 nA, overshoot 4.2 %, start-up 202 ns, and every comparator decision
right. The full table of the crossings is in `doc/crossings.rst`.

The drawn blocks pass their own sign-off, each with one row on the block
alone with its real loads, extracted: `signoff/tia_input.toml` (stage
transimpedance 60.8 dBOhm at fast_cold against 60, bandwidth 882 MHz at
slow_hot against 800) and `signoff/postamp.toml` (gain 10.6 dB against 9,
bandwidth 4326 MHz against 3500). Both end SIGNOFF PASS with drc, lvs and
pex.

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

Every item that is not met stands in `signoff/pending` with its reason.
Only the sensitivity stretch row is there: the whole-band noise that a
slicer sees is about 410 nA, and the model shows that the band limit
needed for 5 uA pp would take slow_hot below the binding 600 MHz (note
`doc/notes/sensitivity_stretch.rst`). The design review of the plan and the cases found since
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

The whole of `.ci/run` on a clean clone of commit 75f1c24, with an empty
HOME and under `taskset -c 0,1` (two cores), took 71 min 4 s of wall time
and 137 core-minutes of user time, and ended green. Of that, the rows of `signoff/crossings.toml` took
518 s, the rows of `signoff/jeltia.toml` 3495 s and its five planted faults
190 s, which leaves about a minute for `make test`, `signoff/postamp.toml`
and `signoff/tia_input.toml`. The search's trials now run on a 50 ps step
and read the supply from its source, which took the whole run down from
89 min 58 s (commit 1035cab); the worst figures of the rows still unmet
came out as in that run. The core-seconds of each bench
in that run are given below, from `make times RUN="build/signoff/crossings
build/signoff/jeltia"` (the time from each deck to its log, so each run's
start-up is counted).

| Configuration | Bench | Runs | Seconds a run | Core-seconds |
|---|---|---|---|---|
| crossings | ac | 4 | 8 | 30 |
| crossings | comparator | 10 | 20 | 196 |
| crossings | eye | 4 | 122 | 487 |
| crossings | headroom | 10 | 7 | 72 |
| crossings | light | 4 | 16 | 64 |
| crossings | noise | 4 | 1 | 5 |
| crossings | psr | 4 | 12 | 46 |
| crossings | startup | 4 | 4 | 17 |
| crossings | step | 4 | 24 | 98 |
| jeltia | ac | 4 | 8 | 33 |
| jeltia | comparator | 40 | 19 | 763 |
| jeltia | eye | 4 | 101 | 402 |
| jeltia | flow | 1 | 80 | 80 |
| jeltia | light | 40 | 13 | 534 |
| jeltia | lightstep | 4 | 14 | 58 |
| jeltia | link | 41 | 48 | 1987 |
| jeltia | logic | 1 | 6 | 6 |
| jeltia | lowcut | 4 | 7 | 27 |
| jeltia | model | 44 | 41 | 1817 |
| jeltia | noise | 8 | 2 | 12 |
| jeltia | plain | 4 | 5 | 22 |
| jeltia | psr | 81 | 12 | 978 |
| jeltia | reset | 1 | 0 | 0 |
| jeltia | startup | 8 | 11 | 89 |
| jeltia | step | 4 | 24 | 97 |
| all | | | | 7923 |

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

Six faults are planted as patches in `tests/faults/` and run by
signoff: the DC loop's integrator inputs exchanged (aimed at the
light_phase row; the loop rails and the phase at the bottom of the sweep is
0 degrees at slow_hot), the coupling capacitors returned to their own
sources in the netlist and the drawing alike (aimed at the bandwidth row,
211 MHz at slow_hot), the bias start-up pull-down left out (startup row,
2100 ns), bit 4 of the DAC built with half its cells (the model's
dac_bit_weight row, which has no samples: 45 % at fast_cold against 10 %),
the next trial bit of cal_sar never set (logic_bench row, 20797 failures),
and one Cc drawn with its plates exchanged (caught by lvs of tia_input).
Every fault runs alone and reruns its row at every corner, so each is
aimed at a row without mismatch samples.

## 6. Light

A DC loop (`spice/dcloop.spice`) removes the average photocurrent of the
1000BASE-LX and -SX receive range (about 11 to 600 uA at 0.9 and 0.6 A/W)
and reports it at the port RSSI, a tenth of the INP sink's current sourced
into an external resistor (10 kOhm on the benches). One integrator of
OUTP - OUTN (a low-threshold PMOS pair in weak inversion on 10 pF to VSS)
drives a degenerated low-threshold NMOS sink on INP, and through a starved
twin of that sink a sink of up to about 100 uA on INN, so only one of them
conducts. While DONE is low the integrator is off, a limited charge holds
its node where the INP sink carries about 0.5 uA, and an amplifier holds
INP with its own NMOS against the ones of the brightest light. Passive
low-threshold clamps, whose gate line is held by 2 pF, take the ones of an
overload. Clamps were chosen over a gain step, and the design review
(`doc/design_review.rst`, section 8) records why the brightest eye still
clips. The RSSI reads the light only after a search in the dark, and a host
requests a new search with RST_N. The model covers the dark mode only.

The figures below come from schematic dcloop runs with tia_input and
postamp extracted (`signoff sim`, nominal sample unless a sample count is
given), not from a whole CI run of this netlist.

| Figure                                             | Value                | Corner            |
|----------------------------------------------------|----------------------|-------------------|
| Offset after calibration, link, 5 samples          | 1.1 to 9.2 mV        | slow_cold         |
| Offset after calibration, link, 3 samples          | 2.0 to 13.4 mV       | fast_cold         |
| Offset with 0 to 600 uA of light, 3 samples        | 3.9 to 5.8 mV        | slow_hot          |
| Low corner at 600 uA, and peaking                  | 745 kHz, 0.68 dB     | fast_cold         |
| Settling after a 10 % light step                   | 2.6 us               | slow_cold         |
| Photodiode reverse bias, DONE low, 1.1 mA          | 0.98 V               | slow_hot          |
| 600 uA eye about zero                              | 1081 mV, 0.91 UI     | tt (earlier netlist) |

A high-light mode with a gain step in the input stage is the overload
means that follows. Its first cut was built, drawn and simulated (600 uA
eye at slow_hot 0.94 UI and 0.88 V of reverse bias, nominal sample), but
it took the crossing bandwidth to 593 MHz and the margin of the VBCG source
to 41.7 mV, so it is not in the netlists
(`doc/notes/high_light_first_cut.rst`). A second cut on the whole core
(`doc/notes/high_light_second_cut.rst`, with `doc/notes/tia_high_light.rst`
and `doc/notes/dcloop_high_light.rst`) kept the 600 uA eye at 0.96 UI and
0.94 V of reverse bias and the RSSI over the pattern within 0.23 dB at every
corner, but the offset after calibration reached 258 mV at slow_cold, so it
is not in the netlists either. Those figures come from `signoff run
signoff/jeltia.toml` of that cut (commit a6a8113, kept on a local branch)
on eight cores, with tia_input and postamp extracted and the other blocks
schematic. The datasheet's section 6 gives
the optical range. The rows still open are listed in `signoff/pending`
with their figures.

The project rows added with the faults' new aims are met in the two-core
CI run of commit 1035cab (tia_input and postamp extracted, the other blocks
schematic, nominal sample): the model's DAC bits lie within 0.60 to 2.24 %
of their binary weights over the four corners against 10 %, the power with
600 uA of light is 7.61 mW at tt against 14 mW, and the higher phase at the
low corner is 49.4 to 50.5 degrees against 90.
