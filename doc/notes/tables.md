# Device tables

The sizing models stand on two sets of data that `python3 -m chrel tables` builds from the kit's models. The first
is a table per corner of nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt and the standard-Vt nfet_01v8 and pfet_01v8
of the output chain and the clamp: gm/ID, gm/gds, fT and ID/W against gm/ID,
length, finger width, VDS and VSB, in build/tables/CORNER.npz. The second is the Pelgrom fit of the three devices at
tt, in build/tables/pelgrom.toml. `make check` builds both before the tests, so CI builds them from source on every
run.

## Sweep

One ngspice process per corner loads the corner's section of the kit's combined library once, at the corner's
temperature from specs/trigger.toml, and holds one instance of every size below. Each instance has nf = 1 and the
junction areas that chrel's netlist writer gives a finger. The gate is swept from -0.6 V to 1.2 V in 10 mV steps at
every VDS and VSB of the grid, and the lvt devices keep the points from 0 V up. PMOS instances sit below their
grounded source, so one set of sources drives both channels, and every figure is stored as a magnitude.

| device | finger widths (um) | lengths (um) | VGS (V) |
|---|---|---|---|
| nfet_01v8_lvt | 0.42, 0.7, 1, 2, 3, 5, 7 | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8 | 0 to 1.2 |
| pfet_01v8_lvt | 0.42, 0.55, 1, 2, 3, 5, 7, 10 | 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8 | 0 to 1.2 |
| nfet_03v3_nvt | 0.42, 0.7, 1, 2, 4, 8 | 0.5, 0.55, 0.595, 0.6, 0.7, 0.8, 0.9 | -0.6 to 1.2 |
| nfet_01v8 | 0.42, 1, 2, 3, 5 | 0.15, 0.18, 0.25, 0.5, 1 | 0 to 1.2 |
| pfet_01v8 | 0.42, 1, 2, 3, 5 | 0.15, 0.18, 0.25, 0.5, 1 | 0 to 1.2 |

|VDS| takes 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9 and 1.2 V, and |VSB| takes 0, 0.2, 0.4, 0.6 and 0.8 V (the source of the clamp's diode stack sits above 0.6 V at fs). The grid
holds the kit's bin edges and points between them. Every size of the grid loads at all five corners with
`set ngbehavior=hsa`, which bins a device by its finger width. The size that the first runs saw refused
(nfet_01v8_lvt at W = 5.5 um, nf = 2 and L = 2 um, "Pclm is not positive") is refused only without it, when ngspice
bins by the total width. tests/test_tables_kit.py holds both cases.

Each sweep saves id, gm, gds, gmbs, vth, vdsat and the capacitances cgg, cgd, cdg, cdd, capbd, cgso, cgdo and cgbo
from the operating-point vectors. ngspice's BSIM4 cgg is the intrinsic part alone, so the gate capacitance cgate of
the table adds the three overlaps, and fT = gm / (2 pi cgate).

A look-up takes a finger width, a length, |VDS|, |VSB| and either |VGS| or gm/ID. Between grid points it weighs
lengths and widths on a log scale and the other axes linearly, and a quantity that stays positive is read on a log
scale, because currents change by decades along VGS. A gm/ID is found on each neighbouring curve from its largest
value upward in VGS, where gm/ID falls steadily. A point outside the grid, or a gm/ID that one of the neighbouring
curves does not reach, fails with the range that the table holds.

## gm/ID, ID/W and fT

The figures are printed by `python3 -m chrel tables` at VDS = 0.6 V and VSB = 0. They come from the fresh-clone CI
run on commit 5ee60ac. Each cell gives ID/W in uA/um and fT in GHz.

nfet_01v8_lvt, W = 1 um, L = 0.5 um:

| corner | gm/ID 5 /V | gm/ID 10 /V | gm/ID 15 /V | gm/ID 20 /V |
|---|---|---|---|---|
| tt | 31.9, 8.17 | 8.7, 4.73 | 2.97, 2.55 | 0.77, 0.943 |
| ss | 23.7, 6.2 | 6.4, 3.59 | 1.88, 1.69 | 0.166, 0.225 |
| ff | 47, 11.8 | 13.2, 6.89 | 4.98, 4.06 | 1.78, 2.02 |
| sf | 32.2, 8.25 | 8.69, 4.72 | 2.96, 2.54 | 0.764, 0.935 |
| fs | 31.5, 8.08 | 8.69, 4.72 | 2.98, 2.56 | 0.773, 0.947 |

pfet_01v8_lvt, W = 2 um, L = 1 um:

| corner | gm/ID 5 /V | gm/ID 10 /V | gm/ID 15 /V | gm/ID 20 /V |
|---|---|---|---|---|
| tt | 4.4, 0.61 | 0.725, 0.285 | 0.136, 0.115 | 0.00557, 0.00828 |
| ss | 3.51, 0.505 | 0.582, 0.236 | 0.0798, 0.069 | 0.000133, 0.000195 |
| ff | 6.19, 0.821 | 1.04, 0.378 | 0.259, 0.205 | 0.0209, 0.0311 |
| sf | 4.74, 0.663 | 0.855, 0.339 | 0.164, 0.139 | 0.00686, 0.0102 |
| fs | 3.76, 0.517 | 0.584, 0.228 | 0.108, 0.0913 | 0.00441, 0.00653 |

nfet_03v3_nvt, W = 4 um, L = 0.5 um:

| corner | gm/ID 5 /V | gm/ID 10 /V | gm/ID 15 /V | gm/ID 20 /V |
|---|---|---|---|---|
| tt | 32.3, 19 | 10.4, 12.9 | 3.1, 6.18 | 0.739, 2.12 |
| ss | 25.5, 15.5 | 6.71, 8.84 | 1.5, 3.22 | 0.0784, 0.263 |
| ff | 41.5, 23.5 | 16.8, 19.8 | 6.22, 11.5 | 2.81, 7.17 |
| sf | 33.3, 19.6 | 10.5, 13.2 | 3.2, 6.42 | 0.788, 2.26 |
| fs | 31.3, 18.4 | 10.2, 12.7 | 2.99, 5.95 | 0.696, 1.99 |

Gm/ID of 20 /V lies close to the weak-inversion limit of the PMOS at L = 1 um, so its current there is small and
steep, most of all at ss (85 C). The same run prints VGS and gm/gds at each point. The native device reaches gm/ID
of 10 /V at a VGS of -0.02 V at tt, so its few-uA operating points lie below 0 V, as design review R9 found.

The native device has a step in its length bins. At W = 4 um and VGS = 0 it carries 15 uA at L = 0.595 um and
4.7 uA at L = 0.6 um at tt, so the grid holds 0.595 um, the longest drawable length below the edge, and no look-up
mixes the two bins except for lengths between 0.595 and 0.6 um, which cannot be drawn.

## Cross-checks

tests/test_tables_kit.py holds the built tables against separate single-device runs at tt. `make check` runs it
with its figures printed. The figures below are from the same CI run on 5ee60ac.

| check | device and point | table | second method | tolerance |
|---|---|---|---|---|
| ID/W at a grid point, from the drain source of one device (PMOS source at 1.2 V) | nfet_01v8_lvt 1/0.5, VDS 0.6, VSB 0.2, VGS 0.65 | 2.9775 uA/um | 2.9775 uA/um | 0.2 % |
| gm/ID there, gm from the drain currents 5 mV either side | same | 15.09 /V | 15.03 /V | 1 % |
| gm/gds there, gds likewise | same | 98.34 | 98.36 | 3 % |
| ID/W, gm/ID, gm/gds | pfet_01v8_lvt 2/1, VDS 0.45, VSB 0.2, VGS 0.6 | 0.49702, 11.56, 47.64 | 0.49702, 11.55, 47.64 | as above |
| ID/W, gm/ID, gm/gds | nfet_03v3_nvt 4/0.5, VDS 0.6, VSB 0.4, VGS -0.1 | 2.4704, 16.72, 9.879 | 2.4704, 16.66, 9.881 | as above |
| fT against the unity current gain of an AC run | nfet_01v8_lvt, point above | 2.588 GHz, 2.771 with Cdg | 2.767 GHz | 2 % with Cdg, 15 % without |
| | pfet_01v8_lvt | 0.2602 GHz, 0.2695 with Cdg | 0.2693 GHz | |
| | nfet_03v3_nvt | 5.565 GHz, 6.085 with Cdg | 6.076 GHz | |
| VGS and ID/W at gm/ID 12 /V off the grid on every axis, against a 1 mV sweep of one device | nfet_01v8_lvt W 1.5, L 0.6, VDS 0.5, VSB 0.1 | 0.6696 V, 4.7868 uA/um | 0.6685 V, 4.7927 uA/um | 5 mV, 5 % |
| | pfet_01v8_lvt W 1.5, L 1.25, VDS 0.5, VSB 0.1 | 0.5446 V, 0.29693 uA/um | 0.5489 V, 0.30058 uA/um | |
| | nfet_03v3_nvt W 3, L 0.75, VDS 0.5, VSB 0.3 | 0.1661 V, 3.2948 uA/um | 0.1668 V, 3.3065 uA/um | |

The drain of the AC run also takes the gate's charge through Cdg, the intrinsic transcapacitance less the drain
overlap, so its current gain falls to one at fT / sqrt(1 - (Cdg/Cgg)^2). The test holds that to 2 %, which catches
a missing 2 pi or a missing overlap, and the plain fT to 15 %. On ngspice's intrinsic cgg alone the fT would read
3.153, 0.2631 and 10.43 GHz, so the overlaps matter most for the native device and least for the PMOS.

The same file holds, at every corner, that the native at W/L = 4/0.5 carries more than 10 uA at VGS = 0 and that
every length and VSB of its table reaches below 0.5 uA at its lowest VGS.

## Pelgrom fit

For each device, four gate areas of 200 instances each draw their mismatch from the kit's tt_mm section with a fixed
seed per device. Every drain sits at VDD/2 and a current-controlled source sets each gate so that its device carries
the area's current. The sample sigma of Vgs at each area is fitted as sigma = A / sqrt(WL) by least squares through
the origin. The same run prints every instance's drawn threshold shift (the kit's delvto), which is fitted the same
way, and then moves the threshold of one instance per area by 5 mV and reads how far its Vgs follows.

The figures come from the same CI run on 5ee60ac (build/tables/pelgrom.toml).

| device | areas W/L (um) at current | A of Vgs (mV um) | residual | kit | Vgs per Vth | A of Vgs / (kit x Vgs per Vth) | A of drawn Vth / kit |
|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 1/0.5, 2/0.5, 2/1, 4/2 at 1 to 2 uA | 5.578 | 1.8 % | 5.456 | 0.992 | 1.030 | 1.034 |
| pfet_01v8_lvt | 1/0.5, 2/0.5, 2/1, 4/2 at 0.1 to 0.2 uA | 9.789 | 2.6 % | 10.89 | 0.911 | 0.986 | 0.988 |
| nfet_03v3_nvt | 5, 10, 20, 40 / 0.8 at 0.5 to 4 uA | 7.936 | 1.5 % | 8.207 | 1.031 | 0.938 | 0.938 |

The native's kit value is 1.37 times 6 mV um times its width factor (0.26/W + 0.974), averaged over the four widths.

`chrel tables` stops when either ratio of the last two columns lies more than 10 % from one. The plain ratio of
the Vgs fit to the kit's parameter reads 1.022, 0.899 and 0.967. The pfet's falls outside 10 % because its Vgs at a
fixed current follows only 0.91 of a threshold shift at the biases of the fit, while its drawn shifts match the kit
to 1.2 %. We have not traced the cause in the model, and its mobility terms are a likely one. The offset model refers
the mismatch of Vgs at the trip point, so it takes the Vgs fit.

A second run checks the Vgs per Vth figure. Two DC sweeps of one device at tt, without and with 10 mV more delvto,
give the gate voltage at the first area's current. They read 0.9845, 0.9063 and 1.0307 against the stored 0.9831,
0.9068 and 1.0306 (test limit 3 %).

## Build time and memory

`taskset -c 6,7 python3 -m chrel tables --out /tmp/tab3` on commit fd4544d, on the 8-core machine held to two
cores, runs two corners at a time and took 2 min 0 s of wall time.

| corner | ngspice run | ngspice peak resident memory | worker peak |
|---|---|---|---|
| tt | 31.1 s | 123 MiB | 169 MiB |
| ss | 30.1 s | 123 MiB | 169 MiB |
| ff | 25.7 s | 123 MiB | 169 MiB |
| sf | 27.1 s | 123 MiB | 169 MiB |
| fs | 31.5 s | 123 MiB | 169 MiB |

The Pelgrom runs took 6.9, 7.5 and 5.4 s per device. The worker's peak is the largest so far of the Python process
that read the corner, which reads its sweep files and writes the table. ngspice's peak is read from its VmHWM while
it runs. ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says, so every deck of ours sets
`num_threads=1` in its .spiceinit, as the sign-off tool does in its own.

The fresh-clone CI run on 5ee60ac, held to two cores with `taskset -c 0,1`, took 34.8 min in all. Of that the unit
tests took 2.0 min, the cross-checks of tests/test_tables_kit.py 1.0 min, the sign-off spec step 19.2 min and the
faults 10.5 min. That run still gave the table build one job per core of the machine (eight), which the next commit
mended, so its table time is not quoted here.
