# The trig block

The trig block is the ct3 topology of chrel/topologies/ct3.py, sized in designs/trig.toml and drawn by
chrel/layout/floorplan.py around a decision core (chrel/layout/core.py). `signoff run signoff/trig.toml` passes
drc, lvs and pex on it, with Magic's R and C extraction, and the no_guard_ring and no_cross_pair faults are caught.
The bounding box is 38.26 um by 32.80 um, 1254.9 um2 against the 1500 um2 limit.

After extraction the block meets delay_od20 (4.42 to 5.49 ns) and the hysteresis (4.31 to 7.94 mV) at the five
sign-off corners. In the states of the supply bench it meets the supply at tt, ss, sf and fs (34.76 to 39.86 uA).
It misses the offset row (-15.11 mV on mean - 3 sigma, with a sigma of 3.86 mV over the 40 extracted samples), the
mismatch delay row (6 of 80 delays over 6 ns, at most 7.36 ns) and the supply at ff (42.27 uA in the low state just
below the rising trip). With OUT high and VIN well above VTH, as at the peak of a large pulse, the supply row also
fails at tt, ss and fs. The supply bench takes OUT high only 20 mV above VTH. Those rows stay on signoff/pending.
The block also fails at several crossings of the specification's ranges, and OUT stays high well after VIN drops
back below VTH ("Beyond the sign-off benches" below).

The block before the decision core, four stacked groups with side channels, is kept below as history ("The block
before the decision core"). The circuit and its schematic-level sizing are described in
doc/notes/decision_circuits.md, and the first block in doc/notes/first_block.md.

## Circuit changes for the decision core

The drawn block missed the delay by about 1.7 ns after extraction and drew up to 41.7 uA with VIN far below VTH.
Two changes of the circuit go with the core floorplan.

- The clamp on C (M21 and M30, gate VCL, source C) takes its drain from A instead of VDD. With VIN below VTH, A
  rises, M8 sinks more from C and C falls until the clamp conducts. The clamp current then comes out of the branch
  of M3, so the supply no longer grows as VIN falls, and M8 limits itself because A falls back.
- Speed: a wider first-inverter NMOS M14 (3 to 4 um), a wider second-inverter PMOS M17 (3 to 6 um), a weaker
  source on E, M15 (2 to 1 um, 0.125 uA), and Ih raised from 1.0 to 1.1 uA (M6 at 2.2 um) to keep the
  hysteresis margin at ff and over mismatch.

Each step ran at the five corners on the schematic, on the sign-off decks, with every internal net at its wiring
target (below) and no coupling, with `bash benches/explore/core_steps.sh` on commit e04caa8. Delays are the slower
of the 1 and 2 pe pulses. The supply columns give the largest figure over the corners: the low states of the supply
bench (VIN on the baseline and at the 2 pe undershoot, VTH 20 and 60 mV above the baseline), its high states (VIN
20 mV above VTH), its sweep across the trip points, and VIN 100 mV below VTH with VTH 20 mV above the baseline.
The last is a second supply run of the script with the bench's undershoot level moved there (`--param
vin_under=0.27`).

| step | change | tt | ss | ff | sf | fs (ns) | OUT low | OUT high | sweep | VIN far below (uA) | offset tt (mV) | hysteresis (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | the drawn block's sizing | 5.41 | 5.77 | 4.95 | 5.52 | 6.16 | 40.73 | 37.93 | 44.14 | 41.67 | -0.39 | 3.73 to 5.32 |
| 1 | clamp fed from A | 4.98 | 5.34 | 4.51 | 4.97 | 6.06 | 33.94 | 37.99 | 44.15 | 24.06 | -0.45 | 3.60 to 5.35 |
| 2 | M14 4/0.15 | 4.81 | 5.04 | 4.54 | 4.87 | 5.85 | 33.98 | 37.99 | 43.75 | 24.07 | -1.34 | 3.91 to 5.85 |
| 3 | M17 6/0.35 | 4.77 | 4.99 | 4.50 | 4.85 | 5.75 | 33.97 | 37.99 | 45.03 | 24.05 | -1.39 | 3.81 to 5.73 |
| 4 | M15 1/1 | 4.72 | 4.94 | 4.47 | 4.81 | 5.68 | 33.99 | 37.75 | 44.95 | 24.06 | -2.07 | 4.10 to 7.54 |
| 5 | M6 2.2/1 x 2, Ih 1.1 uA (designs/trig.toml) | 4.72 | 4.95 | 4.48 | 4.81 | 5.69 | 33.98 | 37.75 | 45.10 | 24.06 | -2.20 | 4.35 to 7.98 |

The clamp fed from A gains 0.4 ns at most corners as well, because C no longer rests on a clamp that fights M8.
Each of the other steps moves the rising trip point down, and the delay follows it at about 0.2 ns/mV, as in the
sizing search of the drawn block. The clamp leaves the offset and hysteresis where they were. The sweep finds the
low state just below the rising trip at every step (below). On commit 5d43046 the same steps ran on the decks of
chrel.first, whose ramp stepped at 100 ns against 250 ns here, and read the same delays within 0.01 ns and the same
trip points within 0.2 mV.

Other changes were tried and not kept. They ran with `python3 -m chrel.runs designs/trig.toml delay,ramp --corners
fs,tt --no-wiring --cap S=37.5 --cap N=21 --cap H=7.5 --cap X=3 --cap C=8 --cap E=6 --cap D=6 --cap F=5 --cap G=5
--cap A=12 --cap B=12 --cap VCL=5 --set ...` on commit e04caa8, with A, B and VCL at an earlier choice of target.

| change (--set) | fs (ns) | against | tt offset (mV) |
|---|---|---|---|
| M14.w=3 and, one at a time, M25.nf=3, M25.w=2, M28.nf=5, M27.w=1.5, M17.w=8 or M26.w=0.84 | 5.80 to 5.83 | 5.81 with M14.w=3 alone | |
| M29.l=2, a stronger centring sink | 6.88 | 5.59 | +0.99, against -2.20 |
| M14.w=3, M10.w=0.5, M11.w=0.5, M10.l=1.0, M11.l=1.0 | 6.78 | 5.81 | +0.36, against -1.14 |
| M14.w=3, M10.w=0.42, M11.w=0.42, M10.l=0.9, M11.l=0.9 | 6.73 | 5.81 | +0.51 |

The output chain is not where the time goes. A stronger centring sink and longer mirrors M10 and M11 (for less
mismatch) both raise the rising trip point, and the delay follows it.

## Floorplan

![trig floorplan](trig_floorplan.png)

The picture is rendered from out/trig/trig.gds by doc/notes/floorplan.py (`make layout`, then
`python3 doc/notes/floorplan.py`).

The block holds four groups, each inside its own guard ring, which is its only tap.

| group | ring | rows |
|---|---|---|
| core PMOS row | n-tap on VDD | M6, M22, M11 with M10 inside, M12 and M13, M15, M17, M26, M28 |
| core NMOS row and the devices behind it | p-tap on VSS | M24 and M23, M21, M30, M29, M14, M16, M25, M27 facing the PMOS row / the loads and mirrors M3, M8, M4, M9 / the bleeds M20 and M19 with M18 |
| pair | n-tap on VDD, a well of its own | M1 and M2 |
| bias | n-tap on VDD | MB amid M5 |

- The two core rows face each other across a gap. C, E, F, G and D cross it as met1 legs and short met2 tracks
  between the rows, and none of them takes a lane in a side channel. Each inverter sits under its partner.
- M8 stays in the common-centroid group of the loads, in the row behind the NMOS core row, and C and D reach the
  gap through a hole in that row. M10 and M11 keep their ratio group in the PMOS row.
- The pair and the bias mirror stand side by side above the core. A, B, S and N take the long wires in the side
  channels.
- C and E, and F and G, never run side by side without a rail track between them. tests/test_layout.py holds
  that rule and that the decision nets stay inside the core's box.

## Wiring

The targets of the internal nets were chosen from the schematic at the five corners with every net at its target
(`bash benches/explore/core_steps.sh 5` on commit e04caa8, step 5 of the table above), which reads 5.69 ns at fs
and 4.48 to 4.95 ns at the other corners, within the 5.7 ns that leave room for the extracted devices. The
extracted figures are those of `python3 -m chrel wiring out/trig build/signoff/trig/netlists/trig.spice` after
the sign-off run of commit eab5de3, and the [wiring] table of designs/trig.toml holds them rounded up to 0.5 fF
(C at 9 fF, set on an earlier revision of the floorplan). Its [coupling] table holds C-E at 0.6 fF, the
extracted 0.55 fF rounded up, which is over the 0.5 fF target.

| net | target (fF) | extracted (fF) | drawn block before (fF) |
|---|---|---|---|
| S | 37.5 | 34.21 | 37.26 |
| A | 24 | 27.96 | 23.48 |
| B | 24 | 24.48 | 24.32 |
| N | 21 | 19.01 | 20.70 |
| C | 8 | 8.49 | 20.25 |
| D | 6 | 4.39 | 11.91 |
| H | 7.5 | 4.24 | 6.70 |
| E | 6 | 4.63 | 13.13 |
| VCL | 8 | 4.75 | 11.75 |
| X | 3 | 0.80 | 2.51 |
| F | 5 | 2.38 | 10.91 |
| G | 5 | 2.48 | 10.45 |
| coupling C-E | 0.5 | 0.55 | 0.45 |
| coupling F-G | 0.5 | 0.23 | 3.24 |

C (0.49 fF), A (4.0 fF), B (0.5 fF) and the coupling between C and E (0.05 fF) exceed their targets. Together they
are worth about 0.1 ns by the sensitivities of the drawn block (0.053 ns/fF on C, 0.007 on A). The extracted delay
meets the row at the five sign-off corners regardless, and the schematic with the extracted wiring was not rerun.

## Figures after extraction

`make signoff` on commit eab5de3, which runs `signoff run signoff/trig.toml`, read with `python3 benches/report.py`
from build/signoff/trig/report.json and the run logs of that run.

| corner | delay 1 pe, 2 pe (ns) | offset (mV) | hysteresis (mV) | kickback (mV) | td_od30_ns | supply (uA) |
|---|---|---|---|---|---|---|
| tt | 4.95, 4.81 | -2.14 | 5.73 | 1.95 | 4.65 | 37.07 |
| ss | 5.24, 5.31 | -4.87 | 7.94 | 2.23 | 4.92 | 39.86 |
| ff | 4.62, 4.42 | -0.56 | 4.31 | 1.78 | 4.30 | 42.27 |
| sf | 5.49, 5.38 | -0.65 | 5.38 | 1.90 | 5.11 | 34.76 |
| fs | 5.35, 4.98 | -2.78 | 6.02 | 2.03 | 4.99 | 39.74 |

The range and line rows hold at the five sign-off corners, and delay_od5 reads 6.37 to 8.25 ns. The kickback
stretch row misses at ss (2.23 mV) and fs (2.03 mV).

| over the 40 tt samples | figure |
|---|---|
| offset mean, sigma (mV) | -3.52, 3.86 |
| offset on mean - 3 sigma (mV) | -15.11, against -15 |
| hysteresis mean, sigma (mV) | 5.65, 0.55 |
| hysteresis on mean -/+ 3 sigma (mV) | 3.99, 7.31 |
| delay, mean and largest of 80 (ns) | 4.73, 7.36 (sample 29) |
| delays over 6 ns | 6 of 80 |

The schematic over the 40 samples, with every net at its target, read an offset sigma of 4.17 mV and
-16.07 mV on mean - 3 sigma (`python3 -m chrel.runs designs/trig.toml ramp,delay --samples 40 --no-wiring --cap
S=37.5 --cap A=24 --cap B=24 --cap N=21 --cap C=8 --cap D=6 --cap H=7.5 --cap E=6 --cap VCL=8 --cap X=3 --cap F=5
--cap G=5` on commit e04caa8), with 5 of 80 delays over 6 ns, at most 6.59 ns. The drawn block before read
3.48 mV of sigma after extraction and 3.99 mV on the schematic. The extraction draws its mismatch per finger, and
each revision of the floorplan draws all 40 samples anew, so the extracted sigma moves with little change in the
matched devices: 5.05 mV on the first decision-core floorplan (commit 573bd21) and 3.86 mV now. The offset row was
met with 4.3 mV of margin on the block before and is missed by 0.11 mV now. Closing it needs less
sigma, from larger pair, load and mirror devices, and that costs delay on C and D (design review D4). The trade
is the sizer's.

### Supply just below the rising trip

The supply bench sweeps VIN across the trip points. In the low state just below the rising trip C has risen
towards the trip of the first inverter and E has begun to fall, so the second inverter conducts. The lvt M17 at
6 um, which gained 0.1 ns at fs, conducts most. On the schematic the sweep reads 45.10 uA at fs and 42.22 uA at tt
against 37.75 uA in the fixed states, and after extraction 42.27 uA at ff. Four attempts on the second inverter
ran on the schematic on commit e04caa8, the supply with `python3 -m chrel.runs designs/trig.toml supply --corners
tt,ss,ff,sf,fs --set CHANGE` and the delay with `python3 -m chrel.runs designs/trig.toml delay --corners fs,ss
--set CHANGE` and the wiring targets of core_steps.sh.

| attempt | change (--set) | supply, worst corner (uA) | delay at fs (ns) |
|---|---|---|---|
| | none | 45.10 (fs) | 5.69 |
| 1 | M17.model=pfet_01v8, standard Vt | 38.75 (fs) | 6.82 |
| 2 | M17.l=0.5 | 41.57 (fs) | 6.16 |
| 3 | M16.l=4 | 41.02 (fs) | 6.03 |
| 4 | M17.w=3, back at 3 um | 43.74 (fs) | 5.79 |

Only the standard-Vt M17 meets the supply, and it costs 1.1 ns at fs, because E must fall a threshold further
before F rises. Apart from the inverter, the branch currents at the trip (the tail's share through M9, M10 and
M11 at the ratio kp) bring the block to about 38 uA at fs, so a fix lowers them as well. That trade goes to the
sizer's current model, and trig:spec:supply_current stays open with these attempts.

## Beyond the sign-off benches

The sign-off benches time the rising edge of OUT and run at the five corners. Outside those conditions the
extracted block behaves as follows. The supply and the crossings fall under a row and an item that signoff/pending
holds open.

### Release of OUT

At the five sign-off corners OUT falls well after VIN drops back through VTH, on 1 and 2 pe pulses with VTH 20 to
60 mV above the baseline. Once C has fallen, E recharges slowly through M15 and M12 into the wide M17, and the
chain follows E. The width of OUT is therefore not the time over threshold, and two 1 pe pulses close together can
give a single output pulse. No row sets the release, so no row is missed. The design review records the same on
earlier sizings (H11, N9) and leaves the dead time to the datasheet, which is not built yet
(chrel:views:datasheet).

### Supply with VIN far above VTH

With VIN well above VTH, as at the peak of a large pulse and across the range bench's input, M1 is off and the
whole tail flows in M4. M9 and M10 then carry several times their current at the trip, while M11 in triode drops
much less. The supply row then fails at tt, ss and fs with OUT high, while sf stays within it. The supply bench
holds OUT high with VIN only 20 mV above VTH, so it reads these corners as met.

### Corner crossings

The crossings of the specification's ranges (1.14 to 1.26 V, -40 to 85 C) that the five corners leave out are
held in signoff/trig_crossings.toml and benches/crossings.sh. They have not been run as a whole on the extracted
block, and the extracted block is known to fail at these:

- fs at 85 C, at 1.2 and 1.26 V. With VTH 20 mV above the baseline the rising trip lies below the baseline, so
  OUT rests high with VIN on the baseline and a 1 pe pulse gives no edge. The benches' rest procedure (VTH 50 mV
  above VIN, then moved to its level) leaves OUT high as well, and the slow ramps of the ramp bench toggle
  OUT several times each way at every VTH of the binding span. At rest the lvt M14 conducts at C's rest level, so E
  sits lower than at 27 C, F leaves 0 V and the second inverter conducts before the latch decides. The schematic
  fails the same way, more mildly, so the wiring is not the cause.
- sf at -40 C and 1.14 V, where a 2 pe pulse 20 mV above VTH gives no output.
- ss and sf at -40 C, where the delay of the 1 and 2 pe pulses misses 6 ns at 1.2 V too. These are the starved
  tail and starved B of the design review (H3, V4).
- ff at 85 C and 1.26 V, where the hysteresis falls below 3 mV.

The chrel:crossings item of signoff/pending lists them with the schematic's misses at the crossings.

## The block before the decision core

The figures of this section ran on the design file and layout of commit 319ae3a, unless a section names another.
Its commands name chrel.first, benches/explore/run.py and benches/review/drive.py, which left the repository with
commit e04caa8, so they rerun only from a checkout of the commit they ran on.

### Sizing for the layout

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

### Floorplan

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

#### The guard-ring fault

The pair's bulk is on VDD, but its n-well is kept apart from the other VDD wells (1.27 um of well spacing to the
bias well). Its n-tap ring is the only tap of that well and reaches VDD through a short met2 stub into the right
channel. tests/faults/no_guard_ring.patch drops that ring, so the well, the bulk of M1 and M2, floats. LVS then
fails with the layout's VDD lacking the two pfet_01v8_lvt bodies and a well net of its own holding them.

### Wiring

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
of its nets. Its total agrees with signoff's trig.wiring_fF figure, which `make wiring` checks.

#### The schematic with the corrected allowance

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

### Figures after extraction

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

#### Mismatch over the 40 tt samples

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

#### Wire resistance

One extraction with `parasitics = "c"` ran beside the R and C one, on this layout at ss.

| pulse | C only (ns) | R and C (ns) |
|---|---|---|
| 1 pe | 7.40 | 7.45 |
| 2 pe | 7.56 | 7.58 |

Wire resistance adds 0.02 to 0.05 ns, so the capacitance decides the delay.

### What limits the delay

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

#### Attempts on the floorplan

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

#### Attempts on the sizing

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

These rows ran before the commit that holds the sizing drawn first, and that runner is no longer in the repository.
Rerun at commit db0bfcb with its run.py, the first row reads 6.41 ns at tt, 6.88 ns at ss and 7.30 ns at fs, so
the rows hold as a comparison among themselves and not as absolute delays.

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