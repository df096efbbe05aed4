# Models of ct3

`python3 -m chrel size` predicts the rows of the specification for a sizing of ct3 from the device tables, the
Pelgrom fit and the design file with its [wiring] and [coupling] tables. No model writes or runs a netlist. The
models share one static description of the block at a corner (chrel/models/ct3.py), and each figure is built on it.

## The static block

Every device current is read from the tables at its own |VGS|, |VDS| and |VSB|, blended between the grid points
around the drain and body levels so that currents move smoothly. Below the tables' least |VDS| of 50 mV a channel
is taken as a resistor.

- Bias. MB's |VGS| at IBIAS sets every PMOS mirror (M5, M6, M7, M15, M22) at that mirror's own drain voltage. M18
  at M7's current sets the gate N of the bleeds M19, M20 and the centring sink M29. The clamp gate VCL comes from
  the diode stack M23 over M24, fed by M22, which leaves saturation near VDD at fs.
- Preamplifier. For a level of the tail node S, each load node settles where the load diode, the bleed and (on A)
  the clamp together take what the pair device passes. The branch currents then rise with S alone, and S is the
  level where they sum to the tail current. The pair's body sits on VDD, as the netlist draws it.
- Node C. M8 and M29 sink from C, M11 sources into it at the mirror of D, and the clamp from A adds its own current
  and takes k times as much from M8, because it leaves A.

A trip point is the input at which the net current into C is zero with C at the level where the latch fires.
Rising, that is where M14 pulls E down to the second inverter's threshold against M15 and Ih through M12. Falling,
it is where M14 sinks only M15's current with E just out of M14's triode region, and M13 adds Ih into C. Two levels
were read off the ramp of trig at tt with `python3 benches/models/trip_levels.py designs/trig.toml` on commit
f76fb6d: H sits 0.127 V above E just before the rising flip, and E is at 0.192 V just before the falling flip. The
same run at the other corners gives C within 7 mV of the model's levels on commit 173bdd8. The trip points and
the hysteresis of trig at tt are therefore no independent check of the model; the other corners and trig_wide are.

| corner | C at the rising trip, model (ramp) | C at the falling trip, model (ramp) |
|---|---|---|
| tt | 0.500 (0.497) V | 0.490 (0.490) V |
| ss | 0.493 (0.494) V | 0.471 (0.475) V |
| ff | 0.505 (0.503) V | 0.518 (0.518) V |
| sf | 0.441 (0.444) V | 0.429 (0.431) V |
| fs | 0.553 (0.546) V | 0.551 (0.553) V |

## Figures

- Hysteresis and systematic offset are the difference and the mean of the two trip points, at VTH 40 mV above the
  baseline as the ramp bench sets it.
- Offset over mismatch. Each lvt device of the bias, the preamplifier, the mirrors and the latch gets a Pelgrom
  sigma of A / sqrt(WL) from the fit of the tables. Its weight at the input is the change of C's balance that a 1 mV
  shift of its threshold makes at each trip point, over the balance's slope against the input. The sigmas add in
  quadrature, and the offset row is judged on the mean less and plus three sigma.
- Delay. C and E are integrated over the shaped pulse from its start, in 10 ps steps. M8 follows the input at once,
  because A hardly moves while the clamp gives up what M1 loses; M11 follows through B and D, each a first-order
  lag of its node capacitance over its diode's gm (2.3 ns together at tt). The clamp holds C up while it is low,
  Ih flows into E until E falls past the second inverter's threshold and into C after, and the C-E bridge (the
  coupling allowance and the overlaps of M12, M13 and M14) carries E's swing back onto C. The kickback lifts the
  trip by half of M2's gate capacitance times half the input slope times the 10 kOhm. F, G and OUT each take half
  the supply into their load at their driver's full current, plus half the time their input takes to do the same.
  Node capacitances add the [wiring] allowance, the drain junctions and overlaps, and the gate capacitances read at
  the level the node swings through.
- Worst mismatch sample. The delay with the rising trip moved up by 2.54 sigma, where the fixed seeds of the
  extracted block put the highest rising trip (design review D3). Checked against a record, the record's own draw
  sets the sigma count.
- Supply current. The reference, the tail, the bleed reference and the clamp bias flow in every state. With OUT low
  and VIN on the baseline or at the 2 pe undershoot, D's branch and M11 are added, with C on the clamp. With OUT
  high, M8 and M29 set what C draws. Just below the rising trip M11 balances M8 and M29, Ih and M15 flow through
  M14, and the second inverter carries its crowbar current at its threshold. Just above the falling trip, M13 and
  M11 balance M8 and M29. The row takes the largest state at both ends of the binding VTH span.
- Window. From the lowest common level of VIN and VTH at which M1 and M5 are both saturated, up to where the tail
  current has fallen to 90 % of its value there, as benches/trig/window.spice reads it.
- Area. The bounding box of the floorplan that `chrel layout` draws, summed from the same primitives without
  writing a GDS. tests/test_models.py holds it equal to the bounding box read back from the GDS for trig and
  trig_wide, to the database unit.

No constant of the models is fitted to a delay, current or offset.

## Checks against transistor-level runs

The records tests/cases/models/trig.toml and trig_wide.toml come from `python3 benches/models/measure.py DESIGN`
on commit 835170a. They run the sign-off decks on the schematic with the design's wiring allowance inside the
block, at the five corners and over 40 mismatch samples at tt. trig_wide is trig with the pair at 10/0.75 x 10,
loads and mirrors at 1.5/1.5, a 24 uA tail and Ih of 1.4 uA. No level or constant of the models was read from it,
but the structure of the models was settled with both records in view.
The tables below come from `python3 -m chrel size specs/trigger.toml --topology ct3 --design designs/NAME.toml
--against tests/cases/models/NAME.toml` on commit 173bdd8, each cell giving the model and, in parentheses, the run.
A star marks a figure outside its limit: delay, hysteresis and the offset figures within 30 %, supply within 15 %,
trip points within 2 mV and the window within 30 mV.

trig:

| corner | delay 1 pe (ns) | delay 2 pe (ns) | trip up (mV) | trip down (mV) | hysteresis (mV) |
|---|---|---|---|---|---|
| tt | 5.24 (4.75) | 5.16 (4.57) | 0.90 (0.60) | -5.24 (-5.00) | 6.14 (5.60) |
| ss | 5.63 (4.89) | 5.67 (4.90) | -0.69 (-1.40) | -9.27 (-9.38) | 8.58 (7.98) |
| ff | 4.83 (4.53) | 4.61 (4.29) | 1.68 (1.85) | -2.96 (-2.50) | 4.64 (4.35) |
| sf | 5.85 (4.89) | 5.74 (4.70) | 2.17 (0.73) | -3.82 (-4.75) | 5.99 (5.48) |
| fs | 6.33 (5.71) | 5.41 (5.15) | 1.14 (2.35) | -5.77 (-3.77) | 6.91 (6.13) |

| corner | VIN on the baseline, VTH 20 / 60 mV (uA) | at the undershoot (uA) | OUT high (uA) | sweep, VTH 20 / 60 mV (uA) |
|---|---|---|---|---|
| tt | 31.7 (31.9), 24.0 (24.0) | 27.4 (27.4), 22.8 (22.6) | 35.7 (36.0) | 42.1 (42.2), 41.6 (41.7) |
| ss | 31.4 (32.4), 24.1 (24.7) | 27.4 (28.1), 23.0 (23.1) | 34.9 (36.2) | 39.7 (37.0), 39.2 (36.6) |
| ff | 31.0 (30.2), 22.8 (22.3) | 26.3 (25.6), 22.3 (21.9) | 35.7 (35.0) | 42.5 (36.1) *, 41.9 (35.4) * |
| sf | 28.5 (30.2), 21.5 (22.5) | 24.6 (26.1), 21.1 (21.4) | 32.3 (33.9) | 37.7 (35.3), 36.9 (34.4) |
| fs | 36.0 (34.0), 28.3 (26.1) | 32.7 (30.1), 25.8 (24.0) | 39.1 (37.8) | 46.5 (45.1), 46.2 (44.5) |

trig_wide:

| corner | delay 1 pe (ns) | delay 2 pe (ns) | trip up (mV) | trip down (mV) | hysteresis (mV) |
|---|---|---|---|---|---|
| tt | 5.45 (4.91) | 5.33 (4.63) | 1.42 (1.23) | -4.60 (-4.25) | 6.03 (5.48) |
| ss | 5.87 (5.09) | 5.86 (4.92) | 0.25 (-0.40) | -8.11 (-8.08) | 8.35 (7.68) |
| ff | 4.92 (4.61) | 4.80 (4.29) | 1.86 (2.20) | -2.52 (-2.05) | 4.38 (4.24) |
| sf | 5.98 (5.14) | 6.01 (4.88) | 2.44 (1.20) | -3.63 (-4.25) | 6.07 (5.45) |
| fs | 5.91 (5.48) | 5.74 (5.02) | 1.85 (2.35) | -4.81 (-2.75) * | 6.67 (5.10) * |

| corner | VIN on the baseline, VTH 20 / 60 mV (uA) | at the undershoot (uA) | OUT high (uA) | sweep, VTH 20 / 60 mV (uA) |
|---|---|---|---|---|
| tt | 39.2 (39.4), 29.7 (29.8) | 34.0 (34.1), 26.3 (26.2) | 43.8 (43.9) | 50.8 (50.6), 49.8 (50.1) |
| ss | 39.0 (40.2), 30.1 (30.9) | 34.2 (35.2), 26.7 (27.1) | 43.2 (44.3) | 48.5 (46.5), 47.8 (46.5) |
| ff | 37.8 (37.0), 27.5 (26.9) | 32.2 (31.4), 25.5 (25.1) | 42.9 (42.3) | 50.6 (43.9) *, 49.5 (42.9) * |
| sf | 34.8 (36.6), 26.0 (27.5) | 30.2 (31.9), 23.9 (24.4) | 38.5 (40.3) | 44.8 (45.8), 41.9 (40.1) |
| fs | 43.3 (41.9), 34.1 (32.0) | 38.7 (36.8), 30.0 (28.0) | 47.7 (46.4) | 56.1 (54.4), 55.5 (53.7) |

| at tt | trig | trig_wide |
|---|---|---|
| window (V) | 0.153 to 0.524 (0.157 to 0.535) | 0.118 to 0.466 (0.120 to 0.476) |
| offset mean over 40 samples (mV) | -2.17 (-3.55) | -1.59 (-2.66) |
| offset sigma (mV) | 4.32 (4.17) | 3.52 (3.34) |
| offset, abs(mean) + 3 sigma (mV) | 15.12 (16.06) | 12.14 (12.69) |
| hysteresis sigma (mV) | 0.57 (0.41) | 0.47 (0.41) |
| delay of the worst sample (ns) | 7.90 at 1.83 sigma (6.63) | 7.53 at 1.82 sigma (6.32) |

trig meets 67 and trig_wide 65 of their 70 checked figures. The model reads the delay 6 to 24 % slow, and most at
sf, where it places the rising trip 1.4 mV higher than the ramp. It counts the second inverter's crowbar at its
threshold in the sweep, which the sweep at tt and fs reaches but the sweep at ff and ss does not, so the supply at ff
reads 18 % high; the state is kept, because it is the one that sets the supply row after extraction. At fs the
model puts the falling trip of trig_wide 2 mV low. The delay of the worst sample leans on the model's delay against
the rising trip, 0.32 ns/mV on the 1 pe pulse where the 40 samples fit 0.22 ns/mV, so the model reads the worst
sample 19 % slow. tests/test_models.py holds every figure of both tables to its limit and lists the misses.

## Prediction against the extraction

The sign-off run of commit 08992b5 (`signoff run signoff/trig.toml` in a clone of it) against `python3 -m chrel proof out/trig build/signoff/trig` after `chrel size` on
commit 173bdd8: every figure lies within 30 % of the extraction, 21 of 21.

| corner | delay 1 pe (ns) | delay 2 pe (ns) | supply (uA) | offset, no mismatch (mV) |
|---|---|---|---|---|
| tt | 5.24 (4.95) | 5.16 (4.81) | 42.10 (37.07) | -2.17 (-2.14) |
| ss | 5.63 (5.24) | 5.67 (5.31) | 39.70 (39.86) | -4.98 (-4.87) |
| ff | 4.83 (4.62) | 4.62 (4.42) | 42.52 (42.27) | -0.64 (-0.56) |
| sf | 5.85 (5.49) | 5.74 (5.38) | 37.70 (34.76) | -0.82 (-0.65) |
| fs | 6.33 (5.35) | 5.41 (4.98) | 46.55 (39.74) | -2.32 (-2.78) |

Over the 40 samples at tt the model reads abs(mean) + 3 sigma of 15.12 mV against 15.11 mV extracted, so both sit
at the offset limit. The extracted delay is 4 to 18 % below the model, most at fs on the 1 pe pulse. The supply at
tt and fs reads 14 and 17 % high. The schematic's sweep reads 42.22 and 45.10 uA there, close to the model, so the
difference lies between the schematic and the extracted block; it was not traced further. The extracted figures of the earlier run on commit 573bd21 (doc/notes/trig.md) were in view while
the models were built. This is one laid-out sizing of the three that the proof needs, so chrel:proof stays on
signoff/pending.

## Speed

`python3 benches/models/speed.py` on commit 173bdd8, on the 8-core machine with a sign-off run and another worker
beside it, read 4.24 s of processor time for one evaluation of trig at the five corners, with the mismatch figures
at tt, against 4.31 s for one ngspice run of the delay deck at tt (its two transients) on one thread: a ratio of 1.0,
against a goal of 1000. The time goes to about 1000 solves of the preamplifier per evaluation, each a nested search
over S, A and B in Python through several hundred look-ups of the tables. The search over sizings in the next issue
needs the solve vectorized over many operating points at once, or compiled.
