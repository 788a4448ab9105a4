# cuatrack

cuatrack is a three-channel readout IP on IHP SG13G2 for the absolute tracks of a
reflective hybrid optical encoder. It turns the photocurrents of two M-code tracks (M1
and M2, half a bit apart) and one incremental track (INC) into 1.2 V logic levels under
one common threshold. Every photodiode is sized by area compensation from the Lambertian
irradiance of the LED, so all channels see the same peak photocurrent and none has its
own gain or threshold. The main figure is the channel-to-channel duty-cycle agreement.

All devices are sg13_hv, VDD is 2.7 to 3.6 V, VDDD 1.08 to 1.32 V, -40 to 125 C. A pin
selects the standard range (1 MOhm, 0.8 uA peak, patterns to 25 kHz) or the fast range
(250 kOhm, 3.2 uA, to 100 kHz); floating, it selects the standard range.

```
 PD_M1  ->[ channel: TIA -> hysteresis comparator -> VDDD inverter ]-> OUT_M1
 PD_M2  ->[ channel ]-> OUT_M2                       RANGE -> every channel
 PD_INC ->[ channel ]-> OUT_INC
              ^ VREF 0.9 V      ^ VTH 1.3 V      ^ IB 5 uA each
 VBG 1.2 V ->[ refbuf, two-stage Miller ]->[ ladder, 13 rhigh units ]
             [ bias, constant-gm with start-up ]-> IB1..IB4
```

| Block | File | Job |
|---|---|---|
| top | cells/cuatrack.sp | three channels, shared bias and references, power-up detector, READY, RANGE pull-down |
| channel | cells/channel.sp | OTA, feedback, comparator, range inverter, bias diode |
| ota | cells/ota.sp | folded cascode, PMOS input |
| tia_fb | cells/tia_fb.sp | switched rppd feedback, MIM feedback and load capacitors |
| comp | cells/comp.sp | latch-load hysteresis comparator, VDD inverters, VDDD output gated by READY |
| bias | cells/bias.sp | beta multiplier with rppd and start-up |
| refbuf | cells/refbuf.sp | two-stage Miller buffer for VTH |
| ladder | cells/ladder.sp | 1 : 3 : 9 rhigh ladder for FB and VREF |
| pgood | cells/pgood.sp | VDD, bias and reference checks with a settling timer, PGOOD |

READY is a VDDD-level output pin, driven by two VDDD inverters from PGOOD. PGOOD rises when
VDD is above about 2.45 V (it falls below about 2.30 V), the bias current has arrived and
VREF and VTH lie within 5 % of their targets, and then only after a 2.4 pF timer has run
(15 to 23 us over the corners), which covers the TIAs' recovery from the rail. OUT_M1,
OUT_M2 and OUT_INC are each the AND of the channel's comparator and READY, drawn on VDDD,
so they are low whenever READY is low or VDD is absent, whatever the light. Logic should
ignore the outputs while READY is low.

## Channel layout

The channel (TIA, comparator with its gated output, range inverter and bias diode) is
drawn in Magic from the kit's generators by layout/channel.tcl, which places the blocks
drawn by layout/ota.tcl, layout/tia_fb.tcl, layout/comp.tcl and layout/parts.tcl and wires
them by coordinates. It is drawn for a row of three abutted channels (layout/array.tcl
draws the row): IN on the south edge, OUT and IB on the north edge, and VSS, VREF, VDD,
RANGE, VTH, VDDD and READY as full-width Metal3 rails with a pin at each end. Input pairs,
OTA sinks and mirror are interdigitated rows with end dummies, substrate rings
(layout/ring.tcl) enclose the IN-side switches, the OTA pair and the VDDD output stage, and
a slotted VSS TopMetal2 cover lies over IN and the feedback network. The cell is 63.2 x
168.2 um, 10,630 um2 (signoff's area figure; 16,189 um2 in the first drawing).
doc/channel_layout.rst gives the floorplan, the pins and the extracted capacitances.

![Channel layout](doc/channel_layout.png)

`make layout` builds build/layout/channel.gds, adds the EXTBlock layer that Magic leaves
out of rppd (layout/extblock.py), checks LU.b and the wide-metal spacing rules with
layout/rules.py, and redraws doc/channel_layout.png. signoff/channel.toml signs the
drawn channel off on its own (DRC, LVS, and its bandwidth with the farthest diode), and
signoff/cuatrack.toml simulates its extraction in every top-level bench.

## Operating point

The IP's DC operating point cannot be found by ngspice's Newton iteration, gmin stepping
or source stepping: each comparator's hysteresis latch sits on its TIA output, and the
folds met while the sources are stepped stop the iteration. ngspice's transient fallback
(`optran`) reaches the intended state in most cases but stopped with "timestep too small"
or settled in a dead state after small changes to the circuit. Our benches therefore
start the IP unpowered, and an integrator should do the same in a larger deck:

- VDD, VDDD, VBG and RANGE as PWL sources from 0 V at time zero to their values in 1 us
  or more, so the transient's own operating point is the unpowered circuit;
- options `method=gear reltol=1e-4 trtol=1 rshunt=1e12 klu`. With the extracted channel
  the default solver spent 812 of 1033 s factoring in one spread run at ss_cold, and KLU
  ran the same deck in 92 s with the same duty cycles to 1e-4 points. KLU is not for
  .noise. Without rshunt, Newton took 16 to 25 iterations a step at ff_hot
  (doc/failures.rst);
- READY high before any output is used (up to 23 us after the ramp);
- for small-signal figures, a small current step on the diode node and the step
  response (benches/bandwidth.py), not an AC analysis.

Before the lights come on, every top-level bench checks that VREF and VTH lie within 2 %
of 0.9 V and 1.3 V, each TIA output within 20 mV of VREF plus the diode's dark current
times Rf, and each bias output within 2.5 to 10 uA (benches/edges.py), and prints no
figure otherwise.

photodiodes/areas.py turns photodiodes/geometry.toml into photodiodes/areas.csv and
benches/lib/diodes.sp (both generated). The geometry reproduces the compensated heights
of Table 1 of "An Optical Encoder Chip with Area Compensation" (section 3.2) within
0.02 %. The nearest diode (m1_06) has an area share of 0.716 of the farthest (m2_01).

## Results

Every top-level bench simulates the drawn channel's extraction (Magic, C only) with the
bias, buffer and ladder as schematics; the loop benches (tia_pm, buf_pm) and bias_start
simulate schematics. signoff's table labels the rows of signoff/cuatrack.toml "met on the
schematic" because they name no drawn cell, while its notes list only bias, refbuf, ladder
and the logic load as schematics; the Source column below says what was simulated. The
model and lfsr benches simulate the extracted channel for the model's parameters and
then run the model; the model bench also runs the extracted channel on the spread
pattern, to compare. "Typical" is the tt corner, "worst" the worst over tt, ss_cold,
ss_hot and ff_hot (and the 20 mismatch samples where the row has them). The figures come
from `.ci/run` on a clean clone with an empty HOME of 2026-12-25, which ran `signoff run`
on signoff/cuatrack.toml and signoff/channel.toml (both SIGNOFF PASS, every planted fault
caught) after 497 passing tests, and exited 0 in 2143 s wall for `make check` on 8 cores.
A second clean-clone `.ci/run` of the same day, after a tidy-up of the measurement code,
gave the same figures in every row (values.csv identical) in 1832 s.
CPU time is per run of the bench at tt. The rows marked "2026-12-24" in that column come
from `make times` of that day (user time including signoff's own overhead, before the
power-up detector and READY were added); the others were taken on 2026-12-24 and 25 with
`signoff sim` beside other runs (see "CI budget"). Model and lfsr give their own `cpu:`
line, and logic and flow are wall time.

| Row | Limit | Typical | Worst | Source | Bench | CPU per run |
|---|---|---|---|---|---|---|
| duty_spread | at most 2 points | 0.0007 to 0.033 | 0.662 (ff_hot, standard, 0.8 light) | extraction | spread | 30 to 40 s |
| duty_nominal | 44 to 56 % | 49.61 to 49.86 | 48.48 to 53.38 (ss_hot) | extraction | spread | 30 to 40 s |
| duty_spread_mc | at most 3 points | | 0.592 (sample 10, standard, 0.8 light) | extraction | spread | 30 to 40 s |
| tia_bw_std | at least 150 kHz | 340.6 | 273.7 (ss_hot) | extraction | tia_ac | 40 s (both ranges), 2026-12-24 |
| tia_bw_fast | at least 400 kHz | 586.0 | 472.1 (ss_hot) | extraction | tia_ac | 40 s (both ranges), 2026-12-24 |
| channel_bw_fast | at least 400 kHz | 586.1 | 472.1 (ss_hot) | extraction, channel alone | channel_ac | 12 s (both ranges), 2026-12-24 |
| tia_pm | at least 55 deg | 74.5 to 78.9 | 73.2 (ff_hot) | schematic | tia_loop | 9 s, 2026-12-24 |
| buf_pm | at least 55 deg | 70.5 | 68.1 (ff_hot) | schematic | buf_loop | 1.2 s, 2026-12-24 |
| startup | at most 50 us | 15.8 to 25.8 | 26.7 (ss_hot, standard) | extraction | startup | 100 s |
| bias_startup | at most 5 % | 0 | 0.0016 (ss_cold) | schematic | bias_start | 1.0 s, 2026-12-24 |
| supply_current | at most 450 uA | 263.6 standard, 268.5 fast | (tt only) | extraction | idd | 60 s |
| function_tt | 0 errors | 0, both ranges | (tt only) | extraction | function | 175 s |
| function | 0 errors | 0 | 0 at every corner | extraction | function | 175 s |
| range_settle (stretch) | at most 20 us | 13.5 | 14.1 (ss_hot) | extraction | range_switch | 78 s |
| range_floating_pin (own) | at most 100 mV | 13.1 | 17.1 (ss_hot) | extraction | range_float | 20 s, 2026-12-24 |
| range_floating_select (own) | RANGEB at least 95 % of VDD | 100 | 100 | extraction | range_float | 20 s, 2026-12-24 |
| range_pulldown (own) | at most 1.5 uA | 0.98 | 1.20 (ff_hot) | extraction | range_float | 20 s, 2026-12-24 |
| model_duty | at most 1 point | 0.0020 to 0.055 | 0.057 (ff_hot, fast, 0.8 light) | model against extraction | model | 30 s, 2026-12-24 |
| model_duty_window (own) | 44 to 56 % | 49.61 to 49.85 | 48.48 to 53.37 (ss_hot, standard) | model | model | 30 s, 2026-12-24 |
| logic_failures | 0 failures | 0 (13 cases, both ranges) | (one corner) | RTL and model | logic | 64 s wall |
| logic_reset_unknown | 0 outputs | 0 | (one corner) | RTL | logic | 64 s wall |
| flow_setup_slack | at least 0 ns | | 38.49 (slow) | routed logic | flow | 195 s wall, 2 cores |
| flow_hold_slack | at least 0 ns | | 0.110 (fast) | routed logic | flow | 195 s wall, 2 cores |
| flow_route_violations | 0 | | 0 | routed logic | flow | 195 s wall, 2 cores |
| power_up_outputs_vddd_first (own) | at most 0 us | 0 | 0 at every corner | extraction | supply_order (VDDD first) | about 75 s |
| power_up_outputs (own) | at most 0 us | 0 | 0 at every corner, four sequences | extraction | supply_order | about 75 s |
| power_up_ready (own) | at most 50 us | 0 to 20.6 | 22.0 (ss_hot, dip to 0.5 V) | extraction | supply_order | about 75 s |
| pgood_vdd_on (own) | at most 2.6 V | 2.450 | 2.450 (ss_cold) | schematic | pgood | 27 s |
| pgood_vdd_off (own) | at least 2.1 V | 2.299 | 2.298 (ff_hot) | schematic | pgood | 27 s |
| pgood_hysteresis (own) | at least 50 mV | 151.1 | 149.2 (ff_hot) | schematic | pgood | 27 s |
| pgood_window (own) | 3 to 7 % | 4.97 to 5.08 | 5.11 (ff_hot) | schematic | pgood | 27 s |
| chatter (own) | at most 0 extra transitions | 0, both ranges | 0 at every corner, both ranges | extraction | chatter | 82 s |
| lfsr_bit_errors (stretch) | 0 errors | 0 | 0 at every corner, 0.8 and 1.2 light, both ranges | model and RTL | lfsr | 30 s |

The drawn channel passes the kit's DRC with no error and matches its schematic in LVS
(signoff/channel.toml). Its extraction puts 3.2 fF of wiring between IN and the TIA output,
34.9 fF on IN and 87.8 fF on the TIA output, and no coupling from IN to OUT or VDDD
(doc/channel_layout.rst). Rows marked (own) belong to the project's configuration, not to the
specification's lock. The planted faults are caught: fast_switch_tap (the fast-range
switch on the wrong tap, in the schematic and the drawing alike) fails tia_bw_fast,
startup_gate_vdd fails bias_startup, ladder_tap_high (VREF taken one ladder unit high)
moves the model's duty cycle to 57.13 % at ss_hot and fails model_duty_window,
recurrence_tap (the logic's second recurrence tap one place off) fails logic_failures
with 1878 failed checks, m1_gate_on_vddd (M1's output gate taking VDDD instead of READY)
fails power_up_outputs_vddd_first with 2.7 to 8.7 us of false light at every corner, and
comparator_inputs_swapped (the comparator's input stubs swapped in the channel layout)
fails LVS.

Outside CI, `make crossings` of 2026-12-24 met every row it carries at the eight
crossings of process, supply, temperature and passives (worst spread 0.681 points at ss
devices, bcs passives, 2.7 V and 125 C; least fast-range bandwidth 493.6 kHz at ff
devices, wcs passives, 3.6 V and -40 C), and `make mismatch` of the same day gave a worst
spread of 0.731 points over 100 samples (mean 0.193, sigma 0.153) in the fast range at
0.8 light. Both are recorded in doc/crossings.rst, and both ran on the circuit before the
power-up detector, the output gate and the redrawn channel; neither has been run since.
At the slow low-supply hot crossing
the comparator's input pair leaves saturation at its decision, which widens its
hysteresis but misses no row (doc/crossings.rst, doc/design_review.rst).

## Model and logic

model/channel.sv is a real-number SystemVerilog model of one channel: the diode's whole
current into a transimpedance with a pole pair, then rising and falling thresholds, each
with its own delay. model/characterise.py is a command bench that, at each corner,
simulates the extracted channel with the shared blocks for the model's parameters (AC
response of both ranges, thresholds from slow ramps, delays from a pattern edge, VREF and
VTH), runs the model in Icarus and the transistors on the spread pattern, and prints the
difference of their duty cycles (row model_duty). model/encoder.sv gives the light on the
three tracks as a function of shaft position, and model/photodiode.sv the bench diode.

logic/track_select.sv reads the centred M-code track on every INC edge into a checked 9-bit
window on a 20 MHz clock (doc/logic.rst). logic/run.py runs its self-checking bench
around three channel models and its Icarus reset test, flow/run.py takes it through the
kit's stock OpenROAD flow at the slow and fast corners, and model/lfsr.py runs three
models and the logic over the whole M-code at each corner. doc/datasheet.rst collects
the IP's figures, with tables made by `make tables` and plots by `make plots`.

## Commands

The whole circuit at the typical corner, with its duty-cycle table (the top benches need
the drawn channel, so the layout comes first):

    make setup layout main

The tests (what CI runs):

    make check

`make check` builds the channel layout and checks its rules, runs the Python tests, then
`signoff run` on every configuration in signoff/, and prints signoff/pending. Outside CI,
`make crossings` runs each block's shortest bench at the supply, temperature and process
crossings, `make mismatch` runs the spread bench over 100 fixed-seed samples, and
`make times` runs each bench at tt alone and prints its CPU time. `make areas` regenerates
the diode table. After a whole sign-off run, `make tables` runs the noise and block-current
benches and writes the datasheet's tables (doc/generated/), and `make plots` redraws its
plots from the run's folders.

## CI budget

CI must finish within 30 minutes of wall time on 8 cores and 180 CPU-minutes of user
time. The last `.ci/run` on a clean clone with an empty HOME, of 2026-12-25, took 1834 s
of wall time and 197.3 CPU-minutes of user time (1.5 more of system time), so it misses
both limits. The run before it took 2145 s and 232.6 CPU-minutes while other simulations
of ours shared the machine. The table gives each bench's runs in one `make check` and its CPU time per run,
measured on 2026-12-24 and 25 with `signoff sim` while 3 to 9 other ngspice runs shared
the 8 cores; a run alone takes about a quarter less (a spread run at tt: 30 s alone, 40 s
beside eight others).

| Bench | Runs per sign-off | CPU per run | CPU-minutes |
|---|---|---|---|
| spread | 24 at the corners, 120 mismatch samples at tt | 30 to 40 s | about 85 |
| function | 8 (4 corners, 2 ranges) | 175 s | 23 |
| supply_order | 20 (4 corners, 5 sequences), 4 more for the fault m1_gate_on_vddd | 74 s on average | about 30 |
| startup | 8 | 100 s | 13 |
| chatter | 8 | 82 s | 11 |
| range_switch | 4 | 78 s | 5 |
| model, lfsr | 4 each, plus 4 model runs for the fault ladder_tap_high | 30 to 60 s | about 10 |
| tia_ac | 4, plus 4 for the fault fast_switch_tap | 40 s | 5 |
| idd, range_float, pgood, loops, bias_start | 2, 4, 4, 8, 8 | 1 to 60 s | about 6 |
| flow, logic | 1 each, plus logic for the fault recurrence_tap | 195 s wall on 2 cores, 64 s | about 9 |
| layout, pytest, signoff/channel.toml | 1 each | | about 5 |

The table adds up to about 200 CPU-minutes, close to the last run's 197.3.

What the power-up and chatter benches added (about 45 CPU-minutes with their fault)
outweighs what was saved in the spread bench (one measured period instead of two, about
15 CPU-minutes). Every top run spends about 20 s of CPU on the unpowered start and the
wait for READY, which no step limit shortens, and the tightest step control that the
comparator edges allow (trtol 1; 2 saves a tenth, 3 stops with "timestep too small") sets
the rest (doc/failures.rst). Meeting the budget needs a cheaper start of every top run
or fewer devices per extracted channel, not a looser bench.

## Tools

The project needs ngspice (45), Magic and KLayout's Python module (`$PYTHON_EXE`, for
layout/extblock.py, layout/rules.py and the layout picture), Icarus Verilog (13) for the
model and the logic's benches, Verilator (5) for a test of the model, OpenROAD-flow-scripts
(`FLOW_HOME`, with Yosys and OpenROAD) for the logic's flow, the IHP SG13G2 PDK under
`PDK_ROOT`, Python 3 with numpy, scipy, pytest and matplotlib (requirements.txt), and
`signoff`, the project's sign-off command, which runs the kit's DRC and Magic with netgen
for LVS. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Until every
row is met and every part is built, the run ends `SIGNOFF OPEN`, with the open items in
signoff/pending.
