# Benches of the trig block

`signoff run signoff/trig.toml` judges every row of the specification on the extracted netlist of the trig block
(Magic's R and C extraction) at the five corners, and on 40 fixed-seed mismatch samples at tt where a row asks for
them. The decks are plain ngspice decks built from benches/trig by `python3 -m chrel benches out/trig`, which first
recomputes the shaper and stops if it is off. `make check` builds them before the sign-off run.

The figures below come from the CI run on commit 2720427 (a fresh clone, `bash .ci/run` with an empty HOME, held
to two cores with `taskset -c 0,1`). They were read from that run's build/signoff/trig/report.json and from the run
logs under build/signoff/trig/spec, before benches/report.py existed. That script prints the same tables from a new
sign-off run (`python3 benches/report.py` after `make signoff`). It expects the figures of the present decks, so it
cannot print the tables of commit 2720427 again.

On that commit each pulse started 10 ns after the operating point, the delay deck ran a third pulse for td_od30_ns,
and the supply bench took OUT low with VIN on the baseline only. The present decks are described below, and their
figures will come from the next sign-off run.

## Rows

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| delay_od20 | 6 ns max | 7.68 ns | sf, 2 pe | missed at every corner |
| offset | -15 to 15 mV on mean -/+ 3 sigma | -10.67 mV | tt, 40 samples | met |
| hysteresis | 3 to 12 mV | 3.60 mV | ff | met |
| supply_current | 40 uA max | 41.19 uA | fs, OUT low, VTH 60 mV above the baseline | missed at fs |
| area | 1500 um2 max | 1362.06 um2 | | met |
| delay_od5 (stretch) | 15 ns max | no edge | sf | not measured at sf |
| kickback (stretch) | 2 mV max | 1.90 mV | ss | met |
| delay_od20_mismatch (own) | 6 ns max on every sample | 9.41 ns | tt sample 9 | missed, 73 of 80 over |
| hysteresis_mismatch (own) | 3 to 12 mV on mean -/+ 3 sigma | 3.32 mV | tt, 40 samples | met |
| range_flips (own) | exactly 1 each way | 1 | every corner | met |
| line_flips (own) | 0 | 0 | every corner | met |

The own rows come from the design review (R11 and R12) and from the bench table of the architecture. The missed
rows stay on signoff/pending with these figures.

## Figures at the five corners

| bench | figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| delay | td_od20_ns, 1 pe / 2 pe | 6.80 / 6.82 | 7.45 / 7.58 | 6.06 / 6.08 | 7.49 / 7.68 | 7.09 / 6.59 |
| delay | td_od30_ns | 6.14 | 6.71 | 5.48 | 6.69 | 6.50 |
| delay_small | td_od5_ns | 11.52 | 12.40 | 10.12 | no edge | 11.20 |
| delay_small | td_od10_ns | 8.26 | 9.02 | 7.37 | 9.49 | 8.47 |
| delay_small | td_4pe_od20_ns | 14.26 | no edge | 12.82 | no edge | 9.55 |
| delay_small | td_4pe_od50_ns | 8.92 | 9.36 | 8.65 | 10.38 | 5.92 |
| kickback | kick_mv | 1.65 | 1.90 | 1.46 | 1.63 | 1.34 |
| ramp | trip_up_mv | 1.73 | 1.23 | 1.85 | 2.87 | 0.85 |
| ramp | trip_down_mv | -2.75 | -4.00 | -1.75 | -1.38 | -4.38 |
| ramp | offset_mv | -0.51 | -1.39 | 0.05 | 0.75 | -1.76 |
| ramp | hyst_mv | 4.48 | 5.23 | 3.60 | 4.25 | 5.23 |
| supply | idd_low_ua | 39.49 | 38.72 | 39.49 | 36.07 | 41.19 |
| supply | idd_high_ua | 36.17 | 35.55 | 35.90 | 32.89 | 39.28 |
| line | line_flips, VIN below / above VTH | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| range | range_flips, up / down, VTH 20 mV, then 60 mV | 1 / 1, 1 / 1 | 1 / 1, 1 / 1 | 1 / 1, 1 / 1 | 1 / 1, 1 / 1 | 1 / 1, 1 / 1 |

Delays are in ns, from VIN crossing the VTH source voltage to OUT crossing VDD/2. "No edge" means OUT did not rise
in the 80 ns after the pulse started. Those measures are allowed to fail in delay_small, so the run keeps its other
figures.

## Mismatch samples at tt

| figure | mean | sigma | least | greatest | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|---|
| offset_mv | -0.25 | 3.47 | -9.71 | 8.50 | -10.67 | 10.17 |
| hyst_mv | 4.46 | 0.38 | 3.67 | 5.49 | 3.32 | 5.60 |
| trip_up_mv | 1.98 | 3.45 | -7.40 | 10.73 | | |
| trip_down_mv | -2.48 | 3.51 | -12.01 | 6.28 | | |
| td_od20_ns, 80 delays | 6.95 | 0.89 | 4.90 | 9.41 | | |
| td_od30_ns | 6.19 | 0.74 | 4.30 | 7.95 | | |

Every sample toggled once each way on the ramp and gave an edge on both pulses. 73 of the 80 delays at 20 mV and 21
of the 40 at 30 mV exceed 6 ns.

## The stimulus

The shaper is the inverting band-pass of the CITIROC paper around an ideal amplifier (gain 1e6, pole at 1 MHz),
resting at the 0.35 V baseline. Its values are in specs/trigger.toml, and chrel/shaper.py recomputes the figures
that the specification states before any deck is built.

| figure | stated | recomputed | ngspice AC run |
|---|---|---|---|
| tau | 15 ns | 15.000 ns (Rs Cs and Rf Cf) | 15.0076 ns, from the -3 dB points (+0.050 %) |
| peak frequency | 10.61 MHz | 10.6103 MHz | 10.6103 MHz (-0.0003 %) |
| peak gain | 25 | 25.000 | 24.9994 (-0.0026 %) |

The AC figures are those of `test_ac_run_agrees_with_the_recomputed_figures` in tests/test_shaper.py, whose limit
is 1 %. The 0.05 % on tau is the amplifier's finite gain-bandwidth. The SiPM pulse (1 ns rise, 50 ns fall) is
scaled from the analytic shaper response so that one photoelectron peaks 40 mV above the baseline. A transient of
the delay deck's own stimulus reads 39.99 mV, 13 ns after the pulse starts
(`test_delay_deck_pulse_peaks_at_one_photoelectron`).

## Rest state of the pulse benches

A block with hysteresis can rest high at an operating point taken with VIN just below VTH. Every pulse deck
(delay, delay_small and kickback) therefore starts from a rest state in which OUT is low:

| time | VTH pin | event |
|---|---|---|
| 0 | tied to its source by a 1 Ohm switch, at least 50 mV above VIN | operating point |
| 2 to 3 ns | tied | VTH moves to its bench level |
| 4 to 5 ns | the switch opens, the 10 kOhm alone | |
| 30 ns | | the SiPM pulse starts, OUT must lie below 0.1 VDD |
| 110 ns | | end of the run |

The 50 mV lie beyond the largest offset (15 mV) and hysteresis (12 mV) that the specification allows. Where the
bench level of VTH is already 50 mV or more above the baseline, it is also the rest level. OUT is read from the
pulse on, and only when it was low at the pulse. A block that is high at the pulse has no delay, so the edge
measure fails, and so does the run.

The line deck takes the same rest state on the side of VIN that OUT should take: VTH 50 mV above VIN for the run
with VIN 10 mV below VTH, and 50 mV below VIN for the run with VIN 10 mV above it. At 200 ns OUT must be low in
the first run and high in the second, and its edges are counted from then on. The first supply step comes at
300 ns.

## Delay decks

- The delay deck runs the 1 and 2 pe pulses 20 mV above VTH and prints td_od20_ns for each. Both gate the
  delay_od20 rows, so the deck prints nothing else.
- A failed measure voids the run it is in. Every case that can fail on a good design (1 pe at 5, 10 and 30 mV
  above VTH, 4 pe at 20 and 50 mV) therefore sits in delay_small, whose may_fail list names all of them. A mismatch
  sample whose rising trip lies above 10 mV has no edge at 10 mV of overdrive, for example.

## Supply bench and the undershoot

The shaper passes no DC, so the shaped pulse undershoots the baseline after its peak. At 2 pe, the largest pulse
of the delay deck, the least value lies 22.1 mV below the 0.35 V baseline (vin_under = 0.3279 V, which
`python3 -m chrel benches out/trig` writes into out/trig/benches/supply.spice). The supply bench takes these
operating points at both ends of the binding VTH span (20 and 60 mV above the baseline):

| VIN | OUT | printed |
|---|---|---|
| on the baseline | low | idd_baseline_ua, VTH 20 then 60 mV |
| vin_under | low | idd_under_ua, VTH 20 then 60 mV |
| 20 mV above VTH | high | |

The fixed states miss the low state just below the rising trip. There C has risen towards the trip of the first
inverter, E has begun to fall, and the second inverter (M16 and M17) conducts, so the block draws more than at any
fixed state. The bench therefore also sweeps VIN from 25 mV below VTH (past the 15 mV offset limit) to 20 mV above
it and back in 0.1 mV steps, at both ends of the VTH span. A sweep over the whole range from vin_under in 0.02 mV
steps did not finish within the sign-off tool's 30 minutes at sf on the extracted netlist, because many points
near the trip needed gmin stepping. Each DC point starts from the one before, so the up sweep follows the low state to the
rising trip. Only points with OUT below 0.1 VDD or above 0.9 VDD count, so the decision point itself is left out.
idd_sweep_ua gives the largest current of each VTH end.

idd_low_ua is the largest of the four low-state currents, idd_high_ua the larger of the two high-state currents,
and idd_ua, which the supply_current row reads, the largest of those and of the sweeps. The currents are printed
only when OUT lies below 0.1 VDD in every low state and above 0.9 VDD in both high states. The stand-in tests put a
bump of current 1 mV below VTH, which only the sweep finds, at either end of the span, and the same bump where OUT
stands at half the supply, which the sweep leaves out.

chrel benches computes vin_under from the analytic shaper response of chrel/shaper.py. It finds the least value
of the response to a unit SiPM pulse on a 1 ns grid over 1 us, refines it with 10 ps steps within 1 ns of that
point, and scales it by the 2 pe peak (80 mV) over the response's own peak. It stops when the response has no
undershoot, or still falls at 1 us. tests/test_decks.py holds vin_under to a 0.1 ns sampling of the same response
within 1 uV, and to an ngspice transient of the delay deck's own stimulus at 2 pe within 1 %.

## Bench choices

- The ramp's largest time step is 250 ns. The latch flips within one step, so each trip point is resolved to one
  step of VIN, 0.125 mV at 0.5 mV/us. A ramp sample on the extracted netlist at tt, alone on the machine, read:

  | largest step | trip up | trip down | hysteresis | run time |
  |---|---|---|---|---|
  | 100 ns | 1.708 mV | -2.750 mV | 4.458 mV | 35.5 s |
  | 250 ns | 1.727 mV | -2.750 mV | 4.477 mV | 14.2 s |
  | 1 us | 1.906 mV | -2.500 mV | 4.406 mV | 4.7 s |

- The pulse benches step at 50 ps at most. The delays at tt are those that the delay deck of chrel.first, with a
  20 ps step, read on the same layout's extracted netlist on commit 319ae3a (6.80 and 6.82 ns, in the notes of the
  trig block), which is the second simulation of the delay figure. chrel.first has since left the repository.
- The ramp prints trip points only when OUT starts low, rises once on the way up and falls once on the way down.
  The range deck prints its counts only when OUT sits in the state meant at the start and at VDD, and the line deck
  only when OUT sits in the state meant at 200 ns. A missing figure fails its row.
- Every bench feeds VTH from an ideal source through 10 kOhm and draws the reference with an ideal 2 uA sink.
- tests/test_decks.py runs every deck on ideal stand-in blocks whose figures are known, including cases just past
  the deck's own levels and both orders where a deck picks the larger value. The rest state is checked with
  stand-ins that are high at rest, with a bistable stand-in whose operating point inside its hysteresis is the
  high state, and, in the line deck, with a comparator that keeps the low state 10 mV above VTH. The bistable
  stand-in in the delay and line decks, and the comparator, are also run with the rest distance cut to the bench
  level, where the deck must print no figure.

## Trip-point cross-check

tests/test_trips.py runs the ramp deck at 0.5 mV/us, the same deck at 0.1 mV/us over VTH -/+ 20 mV, and the trips
deck (DC sweeps of VIN with 0.1 mV steps), at tt on the schematic netlist, and holds each trip point to the
0.5 mV/us ramp within 0.25 mV. One run of it read:

| method | trip up | trip down |
|---|---|---|
| ramp, 0.5 mV/us | 1.85 mV | -2.59 mV |
| ramp, 0.1 mV/us | 1.80 mV | -2.58 mV |
| DC sweep, up and down | 1.85 mV | 1.85 mV |

The falling DC sweep loses the high state where the rising sweep trips and reads the rising trip point again. A
sweep started in the high state with a .nodeset followed it down to -2.55 mV, so the latch holds that state. The
case stays in the test as an expected miss. The same deck prints line_shift_mv, the larger move of the rising trip
for VDD 60 mV up or down, from rising sweeps only: 1.30 mV at tt. It is not a sign-off bench, because no row reads
it and one of its sweeps ran for over 10 minutes in repeated gmin stepping on the extracted netlist at tt.

## Planted faults

Each fault is a patch that the sign-off tool applies to a copy of the project, which is then rebuilt and run on
the row that must fail.

| fault | patch | fails | figure in the fault run |
|---|---|---|---|
| no_guard_ring | the pair's n-tap ring is not drawn | lvs | the pair's well is a net of its own |
| half_width_input | M1 at 5 um fingers against 10 um on M2, drawn as two plain devices | offset | -46.31 mV on mean - 3 sigma |
| no_cross_pair | M12 and M13 removed | hysteresis | -0.02 to 0.08 mV at the five corners |

The half-width pair cannot stay a common-centroid island, because an island takes one finger width, and the
floorplan now refuses such an island instead of drawing it at one width.

## CI time budget

The architecture asks CI to end within 60 minutes on a two-core machine. The run of commit 2720427 above was held to
two cores and took 37.4 minutes from the clone's install to the open items.

The latest fresh-clone run, `bash .ci/run` on commit a6ac252 with an empty HOME and `taskset -c 0,1`, took 93.7
minutes, which is over the 60-minute budget. The steps:

| step | two cores, commit a6ac252 |
|---|---|
| install and device tables (five corners, two at a time, and the Pelgrom fit) | 9.2 min |
| unit tests (862, with 9 listed misses) | 8.9 min |
| the tables' own tests | 2.1 min |
| signoff spec, 115 runs | 49.8 min |
| signoff faults, 3 planted copies | 21.0 min |
| build, DRC, LVS, extraction, wiring check, `chrel size`, `chrel proof` | 2.7 min |

The same steps on commit eab5de3 took 46.4 minutes on the machine of the earlier runs (unit tests 4.3 min, spec
25.9 min), so this machine runs them about twice as slowly per core. Per run, on two cores of this machine
(`python3 benches/report.py` on the run's build folder):

| bench | runs | median per run | sum |
|---|---|---|---|
| delay (5 corners and 40 samples, two pulses each) | 45 | 37.6 s | 28.4 min |
| supply (fixed states and the 0.1 mV sweep) | 5 | 278.2 s | 27.5 min |
| ramp (5 corners and 40 samples) | 45 | 32.5 s | 24.8 min |
| delay_small | 5 | 107.8 s | 8.8 min |
| range | 5 | 67.3 s | 5.3 min |
| line | 5 | 29.1 s | 2.4 min |
| kickback | 5 | 20.7 s | 1.7 min |

The supply bench's sweep across the trip points is now as large an item as the 40 delay samples. The table below
is the older run.

| step | two cores, commit 2720427 |
|---|---|
| install, netlist, layout and decks | under 1 min |
| unit tests (441, with the deck, shaper and trip-point runs) | 4.0 min |
| signoff drc, lvs and pex | 12 s |
| signoff spec, 115 runs | 20.7 min |
| signoff faults, 3 planted copies | 12.6 min |
| wiring check and open items | under 1 min |
| total | 37.4 min |

The spec step is the sum of its runs over two workers. Per run, on two cores:

| bench | runs | median per run | sum |
|---|---|---|---|
| delay (5 corners and 40 samples, three pulses each) | 45 | 23.4 s | 17.9 min |
| ramp (5 corners and 40 samples) | 45 | 19.6 s | 14.7 min |
| range | 5 | 43.4 s | 3.7 min |
| delay_small | 5 | 29.6 s | 2.5 min |
| line | 5 | 17.7 s | 1.6 min |
| kickback | 5 | 8.4 s | 0.7 min |
| supply | 5 | 0.9 s | 0.1 min |

One ramp sample took 14.2 s alone on the machine and 15 to 29 s in this run. Since that commit every pulse run lasts
110 ns instead of 90 ns, and the delay deck runs two pulses instead of three, so these times will change.
benches/report.py prints them for a new run, from the times of each run's command file and log. The half_width_input
fault runs the 40-sample ramp again, which is most of the fault step. The same CI on all eight cores of the machine of
those runs took 11.2 minutes on commit 53db0ee (tests 1.4, spec 4.6 and faults 5.1 minutes).

The budget of the architecture gives 15 minutes to the signoff run of the laid-out block with its faults and 2 x 8
minutes to the two further sizings. In the run of a6ac252 the laid-out block alone took 70.8 minutes of spec and
faults on two cores. CI on such a machine therefore misses its budget with one block, and the benches must be
shortened, without changing what any row measures, before it fits. The 40 delay samples, the 40 ramp samples (run
twice, once more for half_width_input) and the supply sweep are the largest items.
