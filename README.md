# chrel

chrel sizes, draws and checks the trigger discriminator of a SiPM read-out channel in SKY130 at 1.2 V. The
discriminator follows the CITIROC fast shaper and sets OUT high once the shaped pulse on VIN crosses the threshold
on VTH. OUT falls well after VIN drops back below VTH, so the width of OUT is not the time over threshold, and two
pulses close together can give a single output pulse. The area of the block decides how many channels fit on a
chip, so it is kept small.

The block, `trig`, is the ct3 topology: a wide PMOS preamplifier with bled diode loads, a mirror stage into the
decision node C, a cross-coupled PMOS pair that gives the hysteresis, and a tapered chain of inverters into the
100 fF load. Its sizing lives in designs/trig.toml. chrel writes the SPICE netlist from it and draws the layout with
its own klayout.db primitives.

## Setting up

The machine must already have ngspice, Magic, netgen, KLayout and the sky130A process under `$PDK_ROOT`, and the
sign-off tool `signoff` on the PATH. Two make targets then cover the work.

Build the trig block from its design file and run the sign-off on it:

    make signoff

Build the device tables, run the tests, the build and the sign-off, hold the extracted wiring to the design's
allowance, print the models' prediction of the block and hold it against the extraction, and print the open items:

    make check

Both start by installing chrel and pytest with pip into the interpreter that `python3` names, as an editable
install. A stamp in build/ records it, and the install runs again only when pyproject.toml changes or after
`make clean`. Make stops if `python3` is missing or the install fails. Another interpreter can be chosen with
`make PYTHON=...`.

## Sign-off

`signoff run signoff/trig.toml` judges the block: DRC with the kit's KLayout deck and Magic's full rules, LVS with
netgen, extraction, and every row of the specification at every corner on the extracted netlist. Only a last line
of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the list of open
items in signoff/pending, which `make check` prints.

The limits are the locked ones in signoff/trig.limits.toml. specs/trigger.toml holds the same corners and rows,
together with the bench conditions and the CITIROC fast shaper of the stimulus, and a test keeps the two equal.
signoff/trig.toml adds the benches, our own rows from the design review and the planted faults.

## Benches

Every row is judged by a plain ngspice deck that the sign-off tool runs on the extracted netlist at every corner,
and on 40 mismatch samples at tt where the row asks for them. The decks are built from benches/trig by
`python3 -m chrel benches out/trig`, which first recomputes the shaper's time constants, peak frequency and peak
gain and stops when any differs from the stated value by more than 0.1 %.

| bench | stimulus | figures |
|---|---|---|
| delay | 1 and 2 pe pulses 20 mV above VTH, from a rest with OUT low | td_od20_ns (both pulses) |
| delay_small | 1 pe 5, 10 and 30 mV above VTH, 4 pe 20 and 50 mV above | td_od5_ns, td_od10_ns, td_od30_ns, td_4pe_od20_ns, td_4pe_od50_ns, each allowed to fail |
| kickback | 2 pe pulse 20 mV above VTH | kick_mv |
| ramp | VIN from VTH - 100 mV to VTH + 100 mV and back at 0.5 mV/us, VTH 40 mV above the baseline | offset_mv, hyst_mv, trip_up_mv, trip_down_mv |
| supply | DC, VTH 20 and 60 mV above the baseline, OUT low (VIN on the baseline and at the 2 pe undershoot) and high (VIN 20 mV above VTH), and VIN swept up and down from the undershoot to VTH + 20 mV | idd_ua, idd_low_ua, idd_high_ua, idd_sweep_ua |
| line | VDD steps of 60 mV in 1 ns, VIN 10 mV below and above VTH | line_flips |
| range | VIN from 0 V to VDD and back, VTH 20 and 60 mV above the baseline | range_flips, each way |
| trips | DC sweeps of VIN up and down, and up at VDD -/+ 60 mV | dc_trip_up_mv, dc_trip_down_mv, line_shift_mv |
| window | not a sign-off bench: DC sweep of VIN with VTH following it, on the schematic, from where M1, M2 and M5 are saturated to where the tail current has fallen to 90 % | window_low_v, window_high_v, window_tail_ua |

The trips deck is not a sign-off bench. tests/test_trips.py runs it with the ramp at tt to cross-check the trip
points.

doc/notes/benches.md gives every figure at every corner from the CI run it names, and the CI time budget.

## Commands

| command | reads | writes |
|---|---|---|
| `python3 -m chrel tables [--corners tt,ss,ff,sf,fs]` | specs/trigger.toml, the kit's models | build/tables/CORNER.npz, build/tables/pelgrom.toml |
| `python3 -m chrel netlist designs/trig.toml` | the design file | out/trig/design.toml, out/trig/trig.spice |
| `python3 -m chrel layout out/trig` | out/trig/design.toml | out/trig/trig.gds, prints the bounding-box area |
| `python3 -m chrel benches out/trig [--spec FILE]` | specs/trigger.toml, benches/trig | checks the shaper, then writes the sign-off bench decks into out/trig/benches |
| `python3 -m chrel size specs/trigger.toml --topology ct3 --design designs/trig.toml [--against RECORD]` | the specification, the design file, build/tables | the predicted table at every corner and its verdict per row, out/trig/predicted.toml; with a transistor-level record of the same sizing, the model checks |
| `python3 -m chrel proof out/trig build/signoff/trig` | out/trig/predicted.toml, signoff's report.json and run logs | the predicted delay, supply current and offset against the extracted figures, each within 30 % or listed as missed |
| `python3 -m chrel wiring out/trig NETLIST [--report REPORT]` | out/trig/design.toml, an extracted netlist, signoff's report.json | the wiring of each internal net against the design's allowance; fails on a net over it |
| `python3 -m chrel.runs DESIGN_FILE BENCHES [--corners LIST] [--samples N] [--set DEVICE.FIELD=VALUE] [--cap NET=FF] [--no-wiring] [--shift DEVICE=MV] [--param NAME=VALUE] [--vdd V] [--temp T] [--jobs N]` | the design file, specs/trigger.toml, benches/trig | schematic runs of the sign-off decks with the wiring allowance inside the block, under build/runs/NAME, each figure of a run or its spread over the samples |
| `python3 benches/models/measure.py DESIGN_FILE [--jobs N] [--only KINDS] [--samples N]` | the design file, specs/trigger.toml, benches/trig | schematic runs of the sign-off decks with the wiring allowance inside the block, under build/models/NAME, and the record tests/cases/models/NAME.toml |

`chrel wiring` also holds the capacitance between C and E, and between F and G, to the design's [coupling] table
(fF per pair), because these nets swing against each other and a capacitor between them costs about twice its value.

The runs of `chrel.runs` put the design's [wiring] table (fF per internal net) inside a copy of the block, as one
capacitor to VSS per net and one across each pair of its [coupling] table. `--no-wiring` leaves both tables out, and
`--cap` sets the wiring of one net. `--set` changes a device before the block is written (model, w, l, nf, net or
drop), and `--shift` raises the threshold of one device by a source in series with its gate. The copies serve
exploration only and never reach the sign-off tool.

`bash benches/explore/core_steps.sh` runs the speed and clamp steps of the decision core at the five corners with
every internal net at its wiring target, which is the check that the targets of the core must pass.

## Device tables

`python3 -m chrel tables` sweeps nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt and the standard-Vt nfet_01v8 and
pfet_01v8 at every corner of the specification, one ngspice process per corner, and stores gm/ID, gm/gds, fT and ID/W against gm/ID, length, finger
width, VDS and VSB in build/tables/CORNER.npz. A look-up outside the swept sizes and voltages fails rather than
extrapolating. The same command fits the Pelgrom coefficients of Vgs at a fixed current from 200 mismatch samples
at tt into build/tables/pelgrom.toml. It stops when the fit of the drawn threshold shifts lies more than 10 % from
the kit's mismatch parameter, or the fit of Vgs more than 10 % from that parameter times the model's own Vgs per
Vth. `make test` runs tests/test_tables_kit.py on the built tables, which holds them against separate
single-device runs. doc/notes/tables.md gives the figures and the build time per corner.

## Models

`python3 -m chrel size` evaluates a sizing of ct3 from the device tables alone: delay on the 1 and 2 pe pulses with
the design's [wiring] allowance, trip points, hysteresis, offset over mismatch, supply current in every state that
the supply bench reaches, the input window and the area of the floorplan. The search over sizings is not built
yet, so the command takes a design file. `make check` prints the table of trig and then holds its delay, supply
current and offset against the extracted figures of the sign-off run (`chrel proof`). doc/notes/models.md
describes the models and holds them against transistor-level runs of two sizings.

doc/notes/trig.md holds the decision-core floorplan of the trig block, its wiring against the targets and the
figures after extraction. The block meets delay_od20 and the hysteresis at the five sign-off corners, and misses the
offset, the mismatch delay and the supply row. The supply row fails at ff in the states of the supply bench, and at
tt, ss and fs as well with OUT high and VIN well above VTH, as at the peak of a large pulse. At several crossings of
the specification's ranges the extracted block fails outright, and chrel:crossings in signoff/pending lists them.
doc/notes/decision_circuits.md holds the schematic-level sizing of the circuit and the search that led to it, and
doc/notes/first_block.md the figures of the first block, which the trig block replaced. The design review table is
in doc/design_review.rst.
