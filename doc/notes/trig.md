# The trig block

The trig block is the ct3 topology of chrel/topologies/ct3.py, sized in designs/trig.toml and drawn by
chrel/layout/floorplan.py. `signoff run signoff/trig.toml` passes drc, lvs and pex on it, with Magic's R and C
extraction (`parasitics = "rc"`), and the no_guard_ring fault is caught by lvs. The bounding box is 22.36 um by
60.915 um, 1362.059 um2 against the 1500 um2 limit and the 1000 um2 aim.

On our own runs of the extracted netlist the block meets the offset (10.70 mV over the 40 tt samples), the
hysteresis (3.71 to 5.41 mV at the five corners, 3.38 mV at mean - 3 sigma) and the supply with VTH 20 mV above
the baseline (34.49 to 39.90 uA). It misses the delay row at every corner, with 6.09 to 7.68 ns against 6 ns. The
figures below are those runs, made with `python -m chrel.first` before the sign-off benches existed.
doc/notes/benches.md gives the sign-off figures. They agree with these within the ramp's resolution, and the
supply bench there also takes VTH 60 mV above the baseline, where the block misses the row at fs.

The figures of this note ran on the design file and layout of commit 319ae3a, which later commits keep (the GDS
drawn from them is the same shape for shape). Those of the sizing drawn first ran on commit db0bfcb, and each
attempt names its change against it.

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
| M6 | 8.5/1 x 1 | 2/1 x 2 | Ih of 1.0 uA for offset margin, below |
| M30 | 4/0.15 x 1 | 2/0.15 x 2 | row height; C on the shared inner strip |
| M25 | 3/0.15 x 1 | 1.5/0.15 x 2 | row height |
| M28 | 5/0.15 x 2 | 2.5/0.15 x 4 | row height |
| M29 | 0.42/5 x 1 | 0.42/4.2 x 1 | centring sink 19 % stronger, for offset margin, below |

Every other device and the bias keys are those of trig_next, but ih_ua, which is 1.0.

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
signoff's trig.wiring_fF figure (281.691 fF).

| net | trig_next allowance (fF) | extracted, R and C (fF) | allowance now (fF) |
|---|---|---|---|
| S | 40 | 37.26 | 37.5 |
| A | 20 | 23.48 | 23.5 |
| B | 20 | 24.32 | 24.5 |
| N | 5 | 20.70 | 21.0 |
| C | 9 | 20.25 | 20.5 |
| D | 8.3 | 11.91 | 12.0 |
| H | 3 | 6.70 | 7.5 |
| E | 8.5 | 13.13 | 13.5 |
| VCL | 3 | 11.75 | 12.0 |
| X | 1 | 2.51 | 3.0 |
| F | 3 | 10.91 | 11.0 |
| G | 3 | 10.45 | 10.5 |

The allowance was set from the extraction of the sizing drawn first (Ih 2.125 uA), whose nets differ from these by
0.3 fF at most.

Each figure sums every capacitor of the extracted netlist that touches the net, so a coupling capacitor counts on both
of its nets. As a second method, an ngspice AC run at 1 MHz drove one net of the capacitance-only extraction of this
layout with every other net held at ground and the devices left out. It read 20.25, 13.13, 11.91, 10.91 and 23.48 fF
on C, E, D, F and A, the figures of `chrel wiring` on the same netlist to 0.01 fF. The deck came from a scratch
script that is not kept.

### The schematic with the corrected allowance

The schematic runs were repeated with the new allowance (`python -m chrel.first MEASURE --corner C`, which adds
the design's [wiring] table).

| corner | delay 1 pe, 2 pe (ns) | without wiring (ns) | offset (mV) | hysteresis (mV) | supply (uA) | window (V) |
|---|---|---|---|---|---|---|
| tt | 6.50, 6.41 | 4.04 | -0.41 | 4.45 | 37.66 | 0.158 to 0.712 |
| ss | 6.96, 6.95 | 4.24 | -1.69 | 5.41 | 37.79 | 0.190 to 0.716 |
| ff | 5.93, 5.85 | 3.75 | 0.52 | 3.65 | 36.68 | 0.108 to 0.686 |
| sf | 6.67, 6.67 | 4.08 | -0.69 | 4.41 | 35.60 | -0.026 to 0.582 |
| fs | 7.46, 6.78 | 4.80 | 0.56 | 5.31 | 38.71 | 0.348 to 0.844 |

The window's bottom edge at fs lies 2 mV below the 0.35 V baseline (0.330 V on trig_next). With the narrower
fingers the bleed sources carry 0.5 uA less and the loads' threshold is 5 mV higher, so A and B rest 14 mV higher at
fs (operating points of both design files, `python -m chrel.first op --corner fs --design FILE`). Without M12
and M13 the hysteresis reads 0.014 to 0.114 mV at the five corners (`python benches/review/drive.py --design designs/trig.toml ramp --corners tt,ss,ff,sf,fs --set
M12.drop=1 --set M13.drop=1`), so the pair is still the hysteresis element. The window and the runs without the pair
ran on the schematic only, because their decks probe the devices by name.

## Figures after extraction

Delay, ramp and supply ran with `python -m chrel.first MEASURE --corner C --netlist NETLIST`, where NETLIST is
build/signoff/trig/netlists/trig.spice of this layout after `make signoff`. The kit's corner sections carry nominal
wiring R and C, so these runs use the nominal extraction at every corner. The hysteresis and offset are without
mismatch.

| corner | delay 1 pe (ns) | delay 2 pe (ns) | kickback 2 pe (mV) | offset (mV) | hysteresis (mV) | supply (uA) | supply, VIN 100 mV below VTH (uA) |
|---|---|---|---|---|---|---|---|
| tt | 6.80 | 6.82 | 1.65 | -0.54 | 4.51 | 37.69 | 41.68 |
| ss | 7.45 | 7.58 | 1.90 | -1.39 | 5.41 | 37.10 | 40.71 |
| ff | 6.06 | 6.09 | 1.47 | 0.06 | 3.71 | 37.52 | 42.23 |
| sf | 7.49 | 7.68 | 1.63 | 0.72 | 4.37 | 34.49 | 39.64 |
| fs | 7.09 | 6.59 | 1.35 | -1.74 | 5.31 | 39.90 | 41.62 |

The supply at fs reads 39.90 uA, 0.10 uA inside the limit, against 38.71 uA on the schematic. Ih hardly counts
there: in the low state the pair steers it into E, which sits near VDD, so M6 leaves saturation and carries
0.17 uA (operating point of the schematic at fs, `python -m chrel.first op --corner fs`). The binding figure takes
VIN 20 mV below VTH. With VIN 100 mV below VTH the clamp sources the whole sink of M8, and the supply reads up to
42.23 uA (N12 of the design review).

### Mismatch over the 40 tt samples

`python -m chrel.first ramp --corner tt --samples 40 --jobs 3 --netlist NETLIST` and the same for delay.

| figure | extracted | schematic with the allowance |
|---|---|---|
| offset mean, sigma (mV) | -0.27, 3.48 | -1.67, 3.99 |
| offset, abs(mean) + 3 sigma (mV) | 10.70 | 13.64 |
| hysteresis mean, sigma (mV) | 4.51, 0.38 | 4.46, 0.28 |
| hysteresis at mean -/+ 3 sigma (mV) | 3.38, 5.64 | 3.61, 5.31 |
| delay, mean (ns), 1 pe and 2 pe | 6.93, 6.97 | 6.23, 6.22 |
| delay, largest (ns), 1 pe and 2 pe | 9.41, 8.94 | 8.73, 8.66 |
| samples over 6 ns, 1 pe and 2 pe | 36, 37 of 40 | 22, 25 of 40 |

No sample lost its edge. Forty samples estimate sigma to about 11 %. The sizing drawn first read 4.37 mV of sigma
on its extracted netlist and 3.94 mV on its schematic, and this one 3.48 and 3.99 mV. The extracted netlist draws
its mismatch per finger, so its samples differ from the schematic's, and a figure near the limit can move by a mV
between the two.

### Wire resistance

One extraction with `parasitics = "c"` ran beside the R and C one, on this layout at ss.

| pulse | C only (ns) | R and C (ns) |
|---|---|---|
| 1 pe | 7.40 | 7.45 |
| 2 pe | 7.56 | 7.58 |

Wire resistance adds 0.02 to 0.05 ns, so the capacitance decides the delay.

## What limits the delay

The delay is set by the wiring on the decision nodes. The figures of this section were taken on the sizing drawn
first (Ih 2.125 uA), which reads within 0.1 ns of this one. With every capacitor of the extraction left out, the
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
needs about 1.6 ns less, as much as the whole wiring of C and E costs together, which a floorplan of rows and side
channels does not reach with this many devices on the decision nodes.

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

### Attempts on the sizing

A search of sizings ran on the schematic with the extracted wiring as its allowance, with
`python benches/explore/run.py --design designs/trig.toml MEASURE --corners tt,ss,ff,sf,fs --set ...`, from
the sizing drawn first (Ih 2.125 uA, M29 0.42/5). Delays are the slower of the 1 and 2 pe pulses.

| change | tt | ss | ff | sf | fs (ns) | offset over 40 samples (mV) |
|---|---|---|---|---|---|---|
| none | 6.60 | 7.10 | 6.01 | 6.81 | 7.52 | 15.25 |
| M17 6/0.35, Ih 1.0 uA, M29 0.42/7 | 6.29 | 6.83 | 5.74 | 6.60 | 7.02 | 14.73 |
| Ih 0.95 uA, M29 0.42/12 | 6.23 | 6.78 | 5.70 | 6.52 | 6.88 | about 15.3, from its nominal offset |
| M10 and M11 at 0.55/0.5, Ih 0.95 uA, M17 6/0.35, M29 0.42/7 | 6.09 | 6.52 | 5.57 | 6.26 | 6.82 | 16.8 |
| M10 and M11 at 0.42/0.35 | 5.56 | 6.18 | 4.97 | 5.67 | 5.88 | 21.66 |
| M14 3/0.15 x 4 | 5.99 | 6.16 | 5.79 | 6.57 | 6.45 | nominal offset -5.77 mV at tt and -11.27 mV at ss |
| tail 22 uA (M5 x 22) | 6.35 | 6.84 | | | 7.52 | supply 39.8 to 43.4 uA |

Every change that gains more than a few tenths of a ns moves the rising trip point down, and the delay follows the
rising trip at about 0.22 ns/mV, so the gain is paid in offset. The tail cannot grow, because the supply is within
1.4 uA of its limit at fs. A lower Ih narrows the one-sided hysteresis, which moves the mean offset towards zero at
no cost in delay, down to the 3 mV hysteresis limit at ff.

The drawn sizing also missed the offset row after extraction: over the 40 tt samples of its extracted netlist the
offset read a mean of -2.62 mV and a sigma of 4.37 mV, so 15.73 mV, and 15.24 mV on the schematic. The sizings
below ran over 40 samples on the schematic, to choose the next one.

| change | offset over 40 samples (mV) | hysteresis, mean - 3 sigma (mV) | tt | ss (ns) |
|---|---|---|---|---|
| none | 15.24 | 6.91 | 6.41 | 6.88 |
| Ih 1.0 uA | 14.04 | 3.65 | 6.38 | 6.85 |
| Ih 1.0 uA, M29 0.5/5 | 13.50 | 3.65 | 6.54 | 7.03 |
| Ih 1.25 uA, M29 0.5/5 | 13.76 | 4.44 | 6.55 | 7.04 |
| Ih 1.0 uA, M29 0.5/5, loads and mirrors at 1.55/1.4 | 12.22 | 3.58 | 7.06 | 7.65 |
| Ih 1.0 uA, loads and mirrors at 1.55/1.4 | 12.80 | 3.56 | 6.93 | 7.51 |

The block is drawn with Ih 1.0 uA and M29 at 0.42/4.2, the W/L of 0.5/5 at the width that lets M29 share its
strip on C with M21. Loads and mirrors of twice the area would give the offset more margin, but cost 0.55 to
0.65 ns at every corner.
