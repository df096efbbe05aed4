# chrel

chrel sizes, draws and checks the trigger discriminator of a SiPM read-out channel in SKY130 at 1.2 V. The
discriminator follows the CITIROC fast shaper and sets OUT high while the shaped pulse on VIN lies above the
threshold on VTH. Its area decides how many channels fit on a chip, so the block is kept small.

The block, `trig`, is the ct3 topology: a wide PMOS preamplifier with bled diode loads, a mirror stage into the
decision node C, a cross-coupled PMOS pair that gives the hysteresis, and a tapered chain of inverters into the
100 fF load. Its sizing lives in designs/trig.toml. chrel writes the SPICE netlist from it and draws the layout with
its own klayout.db primitives.

## Setting up

The machine must already have ngspice, Magic, netgen, KLayout and the sky130A process under `$PDK_ROOT`, and the
sign-off tool `signoff` on the PATH. Two make targets then cover the work.

Build the trig block from its design file and run the sign-off on it:

    make signoff

Run the tests, the build and the sign-off, hold the extracted wiring to the design's allowance, and print the open
items:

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
together with the bench conditions, and a test keeps the two equal.

## Commands

| command | reads | writes |
|---|---|---|
| `python3 -m chrel netlist designs/trig.toml` | the design file | out/trig/design.toml, out/trig/trig.spice |
| `python3 -m chrel layout out/trig` | out/trig/design.toml | out/trig/trig.gds, prints the bounding-box area |
| `python3 -m chrel wiring out/trig NETLIST [--report REPORT]` | out/trig/design.toml, an extracted netlist, signoff's report.json | the wiring of each internal net against the design's allowance; fails on a net over it |
| `python3 -m chrel.first MEASURE --corner C [--design FILE] [--no-wiring]` | the design file (designs/trig.toml by default), specs/trigger.toml, benches/first | schematic-level runs under build/first, figures as `name = number` |

The runs of `chrel.first` add the design's [wiring] table (fF per internal net) as one capacitor to ground per net
in the bench deck, never in the block netlist. `--no-wiring` leaves it out, and so does a run on an extracted netlist
(`--netlist`), which carries its own.

doc/notes/trig.md holds the floorplan of the trig block, its wiring against the allowance and its figures after
extraction. It misses the delay row after extraction. doc/notes/decision_circuits.md holds the schematic-level
sizing of the circuit and the search that led to it, and doc/notes/first_block.md the figures of the first block,
which the trig block replaced. The design review table is in doc/design_review.rst.
