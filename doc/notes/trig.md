# The trig block

The trig block is the ct3 topology of chrel/topologies/ct3.py, sized in designs/trig.toml and drawn by
chrel/layout/floorplan.py. `signoff run signoff/trig.toml` passes drc, lvs and pex on it, with Magic's R and C
extraction (`parasitics = "rc"`), and the no_guard_ring fault is caught by lvs. The bounding box is 22.36 um by
61.165 um, 1367.649 um2 against the 1500 um2 limit and the 1000 um2 aim. After extraction the block misses the
delay row at every corner but ff (6.02 to 7.60 ns against 6 ns). Hysteresis, offset and supply hold on our own runs
of the extracted netlist, whose signoff benches are not built yet.

The circuit and its schematic-level sizing (trig_next) are described in doc/notes/decision_circuits.md. The first
block, which this one replaces, is kept as history in doc/notes/first_block.md.

## Sizing for the layout

The common-centroid groups need even finger counts, so the matched devices of trig_next were split into fingers
of half the width, with W/L kept. The cross-coupled pair is at the smallest width already, so it was doubled
instead. Some tall single fingers were split to keep the rows low.

| device | trig_next, W/L per finger (um) x nf | trig | why |
|---|---|---|---|
| M3, M4, M9 | 2.2/1 x 1 | 1.1/1 x 2 | loads and mirrors in one common-centroid group |
| M8 | 2.2/1 x 2 | 1.1/1 x 4 | unit of M3, k = 2 kept |
| M10, M11 | 1.5/0.7 x 1, x 2 | 0.75/0.7 x 2, x 4 | M10 in the middle of M11, kp = 2 kept |
| M12, M13 | 0.42/0.35 x 1 | 0.42/0.35 x 2 | cross-coupled pair as A BB A; the pair is twice as wide |
| M19, M20 | 2.35/4 x 1 | 1.175/4 x 2 | bleed sources as a cross-quad over two rows |
| M6 | 8.5/1 x 1 | 4.25/1 x 2 | Ih = 2.125 uA kept, row height |
| M30 | 4/0.15 x 1 | 2/0.15 x 2 | row height; C on the shared inner strip |
| M25 | 3/0.15 x 1 | 1.5/0.15 x 2 | row height |
| M28 | 5/0.15 x 2 | 2.5/0.15 x 4 | row height |

Every other device and the bias keys are those of trig_next.

## Floorplan

The block is drawn as four groups stacked from the bottom, each inside its own guard ring, which is its only tap.

| group | ring | rows, from the bottom |
|---|---|---|
| latch | n-tap on VDD | M6, M7, M22 / M26, M28 (standard Vt) / M11 with M10 inside, M12 and M13 (A BB A), M17, M15 |
| nmos | p-tap on VSS | M30, M16, M25, M27 (standard Vt) / M23 and M24, M29 and M21 in series on C, M14 / loads, two rows / bleeds, two rows, with M18 |
| pair | n-tap on VDD, a well of its own | M1 and M2 as ABBA ABBA, 8 fingers each |
| bias | n-tap on VDD | MB amid M5, two rows |

- The loads and mirrors M3, M8, M4 and M9 share one centroid over two rows: the second row is the first turned end
  for end (M3, M8 M8, M4 | M9 and M9 | M4, M8 M8, M3). The bleed sources are a cross-quad of single fingers.
- Each island that holds a matched group or a device of more than one finger has a dummy at each end, tied to the
  rail of its row (the pair's to S). Dummies of devices longer than 0.5 um are drawn 0.5 um long.
- Every net leaves its rows on met2 tracks to a met1 lane in the left or right channel. Each internal net takes the
  side that its tracks reach sooner. A rail track shields two gate tracks only where both gates switch.
- Where only the source of a device is an internal node (M30, source on C), C takes the inner, shared strip.
- Every port is labelled on metal in the top cell.

The tests in tests/test_layout.py check that every matched group and finger-unit group shares a centroid within one
grid step, that every device is drawn once with its fingers and dummies, and that the printed area equals the
bounding box of the GDS read back with klayout.db.

### The guard-ring fault

The pair's bulk is on VDD, but its n-well is kept apart from the other VDD wells (1.27 um of well spacing to the
bias well). Its n-tap ring is the only tap of that well and reaches VDD through a short met2 stub into the right
channel. tests/faults/no_guard_ring.patch drops that ring, so the well, the bulk of M1 and M2, floats. LVS then
fails with the layout's VDD lacking the two pfet_01v8_lvt bodies and a well net of its own holding them.

## Wiring

The allowance of trig_next was taken from the first block. The drawn block has more devices on every decision node,
and its extraction reads more. The [wiring] table of designs/trig.toml now holds the extracted figures rounded up to
the next 0.5 fF, and `make check` holds every net within it with `python3 -m chrel wiring`, whose total agrees with
signoff's trig.wiring_fF figure (282.768 fF).

| net | trig_next allowance (fF) | extracted, R and C (fF) | allowance now (fF) |
|---|---|---|---|
| S | 40 | 37.26 | 37.5 |
| A | 20 | 23.48 | 23.5 |
| B | 20 | 24.32 | 24.5 |
| N | 5 | 20.91 | 21.0 |
| C | 9 | 20.48 | 20.5 |
| D | 8.3 | 11.91 | 12.0 |
| H | 3 | 7.00 | 7.5 |
| E | 8.5 | 13.00 | 13.5 |
| VCL | 3 | 11.94 | 12.0 |
| X | 1 | 2.51 | 3.0 |
| F | 3 | 10.91 | 11.0 |
| G | 3 | 10.44 | 10.5 |

Each figure sums every capacitor of the extracted netlist that touches the net, so a coupling capacitor counts on both
of its nets.

## Figures after extraction

Delay, ramp and supply ran with `python -m chrel.first MEASURE --corner C --netlist NETLIST`, where NETLIST is
build/signoff/trig/netlists/trig.spice of this layout after `make signoff`. The kit's corner sections carry nominal
wiring R and C, so these runs use the nominal extraction at every corner. The hysteresis and offset are without
mismatch.

| corner | delay 1 pe (ns) | delay 2 pe (ns) | kickback 2 pe (mV) | offset (mV) | hysteresis (mV) | supply (uA) | supply, VIN 100 mV below VTH (uA) |
|---|---|---|---|---|---|---|---|
| tt | 6.72 | 6.75 | 1.65 | -2.34 | 7.91 | 37.58 | 41.56 |
| ss | 7.38 | 7.51 | 1.90 | -3.27 | 9.57 | 37.00 | 40.60 |
| ff | 5.99 | 6.02 | 1.47 | -1.44 | 6.31 | 37.41 | 42.12 |
| sf | 7.39 | 7.60 | 1.63 | -1.24 | 7.91 | 34.38 | 39.53 |
| fs | 6.93 | 6.48 | 1.35 | -4.39 | 9.41 | 39.77 | 41.48 |

The hysteresis is higher than on trig_next's schematic (4.9 to 6.6 mV) because the cross-coupled pair is twice as
wide and the wiring loads E. The supply at fs reads 39.77 uA, 0.23 uA inside the limit, against 38.58 uA on the
schematic with the same sizing.

### Wire resistance

One extraction with `parasitics = "c"` ran beside the R and C one, on the first floorplan of this block.

| corner | C only (ns) | R and C (ns) |
|---|---|---|
| tt | 7.14 | 7.17 |
| ss | 7.95 | 7.97 |
| sf | 8.06 | 8.08 |

Wire resistance adds 0.02 to 0.03 ns, so the capacitance decides the delay.

## What limits the delay

The delay is set by the wiring on the decision nodes. With every capacitor of the extraction left out, the
extracted devices read 4.40 ns at ss on the 1 pe pulse (4.23 ns on the schematic without wiring), against 7.38 ns
with them. The schematic with the extracted figures as capacitors to ground reads 6.86 ns, so about 0.5 ns more
comes from coupling between nodes that swing against each other (F to G 3.2 fF) and from the distributed load.

To find which nets cost the delay, the schematic ran at ss with the extracted figures as its wiring and one net at a
time set to zero (`python benches/explore/run.py --design designs/trig.toml delay --corners ss --pulses 1 --cap
NET=FF ...`).

| net | extracted (fF) | delay saved without it (ns) | ns per fF |
|---|---|---|---|
| C | 20.5 | 1.09 | 0.053 |
| E | 13.0 | 0.55 | 0.042 |
| F | 10.9 | 0.31 | 0.028 |
| D | 11.9 | 0.28 | 0.023 |
| B | 24.3 | 0.23 | 0.010 |
| A | 23.5 | 0.17 | 0.007 |
| VCL | 11.9 | 0.15 | 0.013 |
| G | 10.4 | 0.05 | 0.005 |
| S, N, H | 37.3, 20.9, 7.0 | 0.01 or less | |

Eight devices touch C (M8, M11, M13 and the gates of M12 and M14, M21, M29 and M30). In this floorplan they sit in
five rows, and each row takes its own track to the left channel, where C's lane runs 20.7 um. Meeting 6 ns at ss
needs about 1.5 ns less, for example C at 5 fF and E at 7 fF, which a floorplan of rows and side channels does not
reach with this many devices on the decision nodes.

### Attempts on the floorplan

Each attempt was extracted with signoff's pex and run at the corners shown (R and C, nominal wiring).

| attempt | change | C, E (fF) | ss (ns) | sf (ns) | tt (ns) |
|---|---|---|---|---|---|
| 1 | four groups, a rail shield between every two gate tracks, dummies at full length | 22.8, 13.8 | 7.97 | 8.08 | 7.17 |
| 2 | shields only between two switching gates, C on the inner strip of M30, dummies of long devices 0.5 um long (this block) | 20.5, 13.0 | 7.51 | 7.60 | 6.75 |
| 3 | attempt 2 with M14 at the left end of its row, so that E leaves on the left, and the lanes of C, D, E, VCL and F nearest the groups | 18.8, 15.0 | 7.80 | 7.84 | 6.99 |
| 4 | attempt 2 with the lanes of C, E, F and D nearest the groups | 20.5, 12.7 | 7.52 | 7.61 | |

Attempt 3 lowers C but is slower, because C and E swing against each other and their lanes then lie side by side
(1.08 fF between them). Attempt 4 gains nothing, and neither change was kept. Before the four groups, a floorplan
with the bias mirror and the latch in one well (and Ih at 2.0 uA) read 7.69 ns at ss and 6.90 ns at tt.
