# jeltia

jeltia is a self-calibrating differential transimpedance front end for the
1.25 Gb/s optical receiver of an SFP transceiver in SKY130, on the 1.8 V
rail that it shares with the framer logic. The photodiode (200 fF) drives
INP, and a matching dummy on the same cathode node drives INN, so supply
noise coupled through the two capacitances arrives in common mode.

The input stage is a common-gate pair with capacitor cross-coupling: each
gate is driven from the opposite source through a 0.5 pF MIM capacitor,
which raises the input transconductance by about (1 + A), A = Cc/(Cc + Cgs).
A resistor-loaded postamp and NMOS source followers follow. A 6-bit PMOS
current DAC nulls the offset, steered by a successive-approximation search
in SystemVerilog that reads a StrongARM comparator on the outputs after
power-up and then freezes the code.

```
 cathode (VDD)
   |        |
  PD 200f  dummy 200f
   |        |
  INP      INN ---+--[tia_input: CCC common gate]--[postamp]--[buffer]--+-- OUTP/OUTN
   |        |     |   RD = 1.3 k loads            RL loads    followers  |   (100 fF each)
   +--------+-----+                                                     |
            ^                                                           v
        [dac: 6-bit PMOS, 0.73 uA unit] <-- D[5:0] --[cal_sar.sv]<-- [comparator]
                                                      ^   ^    strobe -->
 [bias: constant-gm, start-up] -> every block     CLK 50 MHz, RST_N  -> DONE
```

## 1. Results

The table below gives the worst figure over the corners (tt, slow_hot,
slow_cold, fast_cold) and, where the row asks for it, over the fixed-seed
mismatch samples. Every figure comes from the run `signoff run
signoff/jeltia.toml` (all benches, schematic netlists with estimated wire
loads, no block extracted yet). No figure here comes from the model or from
an extracted layout.

| Row                                  | Limit          | Worst       | Where                 | Status  |
|--------------------------------------|----------------|-------------|-----------------------|---------|
| Transimpedance at 100 MHz            | 64 dBOhm min   | 67.9 dBOhm  | fast_cold             | met     |
| Bandwidth (-3 dB)                    | 600 MHz min    | 1234 MHz    | slow_hot              | met     |
| Input-referred noise, 1 MHz to 1 GHz | 450 nA max     | 318 nA      | fast_cold             | met     |
| Supply to differential output        | -25 dB max     | -27.0 dB    | slow_hot, sample 16   | met     |
| Step overshoot (OUTP-OUTN, INP-INN)  | 10 % max       | 4.5 %       | slow_hot              | met     |
| Bias start-up, 10 ns and 10 us ramps | 300 ns max     | 268 ns      | slow_cold, 10 ns ramp | met     |
| Eye height at tt (function_typical)  | 20 mV min      | 59.5 mV     | tt                    | met     |
| Eye height, 10 samples a corner      | 20 mV min      | 47.2 mV     | fast_cold, sample 3   | met     |
| Offset after calibration             | 15 mV max      | 10.8 mV     | slow_cold, sample 1   | met     |
| Offset before calibration (reported) | none           | 33.0 mV     | over 40 samples       | stretch |
| Calibration time                     | 64 cycles max  | 34 cycles   | every sample          | met     |
| Power at tt                          | 14 mW max      | 6.42 mW     | tt                    | met     |
| Model rows, logic bench, reset, flow | see limits     | not built   |                       | pending |

Every row met here is met on schematic netlists only. The specification
binds the signal-path rows on extracted transistors, and the input stage and
postamp are not drawn yet, so these rows are not closed.

The same run measured the input stage with its coupling capacitors removed
and its gates tied to bias (the plain bench) at tt. The table compares it
with the cross-coupled stage, both without mismatch. The supply figure of
the cross-coupled stage without mismatch comes from `signoff sim
signoff/jeltia.toml psr --corner tt --samples 0`, because the row itself
runs only mismatch samples.

| Figure at tt                    | Plain common gate | Cross-coupled |
|---------------------------------|-------------------|---------------|
| Transimpedance at 100 MHz       | 69.8 dBOhm        | 69.5 dBOhm    |
| Input-referred noise            | 557 nA            | 315 nA        |
| Supply to differential output   | -57.3 dB          | -57.0 dB      |

The cross-coupling cuts the input-referred noise by about 43 % at the same
current.

The supply rejection rests on the dummy matching the photodiode. With the
dummy at 220 fF instead of 200 fF (`make psr-dummy`, slow_hot, 20 samples,
schematic) the worst supply gain is -21.5 dB, so a 10 % difference is
already too much. The datasheet will state the matching needed.

Every item that is not met or not built yet stands in `signoff/pending`
with its reason. The design review of the plan and the cases found since
are in `doc/design_review.rst`, and each design failure has a short note in
`doc/notes/`.

## 2. Use

Two commands do all the set-up and the work on a fresh machine:

| Command     | What it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make demo` | builds the gm/ID tables and the logic, then runs the whole circuit at tt (the link bench) and prints its figures |
| `make test` | everything CI runs before sign-off: the builds, the pytest suite and the check that the generated PRBS7 source is current |

`.ci/run` installs the Python packages it uses, runs `make test`, runs
`signoff run` whole on each configuration in `signoff/`, prints
`signoff/pending`, and fails on SIGNOFF FAIL or ERROR.

The project needs `signoff`, the sign-off command installed on this
machine, besides ngspice 45 with XSPICE and d_cosim, Icarus Verilog, GNU
make, Python 3 with NumPy and pytest, and the SKY130 PDK under
`$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

One link run at slow_cold takes 18.2 s of CPU (user time of `signoff sim
signoff/jeltia.toml link --corner slow_cold --samples 0`, one ngspice
thread). The whole `signoff run` took 2 min 8 s on 8 cores (13.7
core-minutes of user time).

## 3. Blocks

The table lists the blocks. Each is a hand-written SPICE subcircuit in
`spice/` with the reason for each size beside the device, except the logic,
which is SystemVerilog run in co-simulation.

| Block        | File                   | Contents                                                        |
|--------------|------------------------|-----------------------------------------------------------------|
| bias         | spice/bias.spice       | beta multiplier on res_high_po, start-up, PMOS mirror outputs   |
| tia_input    | spice/tia_input.spice  | CG pair, 2 x 0.5 pF MIM Cc, 40 kOhm RG, 1.3 kOhm RD, degenerated sinks, gate-bias replica |
| postamp      | spice/postamp.spice    | NMOS pair, res_high_po loads, tail sink                         |
| buffer       | spice/buffer.spice     | NMOS source followers with sinks                                |
| dac          | spice/dac.spice        | 6 binary PMOS bits of unit half cells, fixed half unit, steering switches |
| comparator   | spice/comparator.spice | PMOS-input StrongARM, NOR set-reset latch                       |
| cal_sar      | rtl/cal_sar.sv         | wait 16 cycles, 3 cycles a bit, freeze and done                 |
| top level    | spice/jeltia.spice     | jeltia_core (analog) and jeltia (with spice/cal_logic.spice)    |

`spice/cal_logic.spice` runs `cal_sar` in Icarus through d_cosim behind
the wrapper `rtl/cal_sar_cosim.sv`, with 100 ps bridges and a
sky130_fd_sc_hd inverter on every output. The decks include it and the top
level. It is not a listed cell, because signoff expands `$ROOT` (the path
of the compiled logic) only in files that a deck includes.

The blocks were sized from gm/ID tables built by `scripts/gmid.py` from
ngspice sweeps (`make gmid`, summary in `doc/gmid_summary.txt`).

## 4. Benches

Every bench drives the photodiode model (a current source and 200 fF from
the cathode node to INP) with 100 fF of pad, and a matching 200 fF and
100 fF on INN, with the cathode node on VDD. The DAC sits at mid-code
outside the link bench. The figures are computed by `jeltia/post.py` from
the tables that the decks write, with the measurements in
`jeltia/measure.py` and their tests in `tests/`.

| Bench   | Deck              | Figures                                                         |
|---------|-------------------|-----------------------------------------------------------------|
| ac      | benches/ac.sp     | zt_db, bw_mhz                                                   |
| noise   | benches/noise.sp  | irn_na (.noise on the sparse solver)                            |
| psr     | benches/psr.sp    | supply_gain_db                                                  |
| step    | benches/step.sp   | overshoot_pct (worst of OUTP-OUTN and INP-INN), cm_peak_mv      |
| startup | benches/startup.sp| settle_ns of every bias branch current from the ramp end        |
| link    | benches/link.sp   | eye_height_mv, offset_mv, offset_precal_mv, cal_cycles, power_mw|
| plain   | benches/plain.sp  | zt_db, irn_na, supply_gain_db of the stage without cross-coupling |
| ktc     | benches/ktc.sp    | kT/C of a res_high_po and 1 pF, the known answer for .noise     |
| bias_dc | benches/bias_dc.sp| supply sensitivity of the reference current                     |
| comparator | benches/comparator.sp | decisions at +2 mV and -2 mV a cycle after the strobe, offset |
| cal_logic | benches/cal_logic.sp | SAR in co-simulation against a stand-in comparator         |
| dac_step | benches/dac_step.sp | differential output at mid-code and eight codes above        |

No row uses the last five benches, so `signoff run` skips them. They are
run one corner at a time with `signoff sim signoff/jeltia.toml BENCH
--corner CORNER`, and the kT/C deck also runs under pytest
(`tests/test_ktc.py`), which checks it against kT/C within 2 %.

Two faults are planted as patches in `tests/faults/` and run by signoff:
the coupling capacitors returned to their own sources (aimed at the
bandwidth row) and the bias start-up pull-down left out (aimed at the
startup row).
