# The first block (ct3_first): sizing and schematic-level runs

The first trigger discriminator was the ct3_first topology, signed off in CI as trig until the ct3 block with a
cross-coupled pair replaced it. The topology, its floorplan and its design file have left the tool, so the
commands below no longer run on main. They ran on commit 07a2e88, where designs/trig.toml still held this sizing,
and this note keeps the figures as history. chrel.first and its decks in benches/first left the repository later,
with commit e04caa8. The block misses two binding rows, delay_od20 and offset, so the
sizing stood as the best of the attempts below and not as a result.

## Sizing

| device | model | W/L per finger (um) | nf | role |
|---|---|---|---|---|
| MB | pfet_01v8_lvt | 4 / 1 | 2 | reference diode at 2 uA |
| M5 | pfet_01v8_lvt | 4 / 1 | 16 | tail, 16 uA |
| M1, M2 | pfet_01v8_lvt | 5 / 1 | 8 | input pair, 40/1 |
| M3, M4 | nfet_01v8_lvt | 4 / 1 | 2 | diode loads, 8/1 |
| M8, M9 | nfet_01v8_lvt | 4 / 1 | 2 | mirrors, k = 1 |
| M10, M11 | pfet_01v8_lvt | 1 / 0.5 | 1 | latch diodes |
| M12, M13 | pfet_01v8_lvt | 1.29 / 0.5 | 1 | cross-coupled pair, alpha = 1.29 |
| M14, M15 | nfet_01v8, pfet_01v8 | 1 / 0.15, 0.42 / 0.15 | 1 | first inverter, skewed low |
| M16, M17 | nfet_01v8, pfet_01v8 | 1 / 0.15, 2 / 0.15 | 1 | output inverter |

The tail is wide (W/L 64) so that its Vdsat stays small and the window reaches 0.43 V at sf. The first inverter has
a wide NMOS and a minimum PMOS, so it switches near 0.5 V, close to where C and D cross. Every size loads at all
five corners and at the crossings below.

## Runner and benches

`python -m chrel.first MEASURE --corner NAME [--vdd V] [--temp T] [--samples N]` writes one deck per run under
build/first/MEASURE/CORNER_VDD_TEMP/, from the templates in benches/first/, with the kit's combined library
section, `.temp`, the bench parameters and the block netlist. Mismatch runs use the `<process>_mm` section with
`.options seed=N`, seeds 1 to N, one run per seed. Each run has one ngspice thread, and at most three run at once.
A non-zero exit, any error line in the log, a missing or garbled data file or a missing edge fails the run, and
the message names its log.

| measure | bench | figures |
|---|---|---|
| delay | delay.spice | td_1pe_od20_ns, td_2pe_od20_ns, td_od20_ns (the larger), kick_Npe_mv, peak_Npe_mv |
| window | window.spice | window_low_v, window_high_v, tail_low_ua, tail_high_ua, tail90_high_v, margin_low_mv, margin_high_mv |
| supply | supply.spice | idd_low_ua, idd_high_ua, idd_ua (the larger), the same with VIN 100 mV from VTH, first-inverter currents |
| ramp | ramp.spice | trip_up_mv, trip_down_mv (VIN less VTH), offset_mv, hyst_mv, and their statistics under --samples |
| op | op.spice | operating point of every device at VIN on the baseline, VTH 20 mV above it |

Notes on the benches:

- The runner writes a `.spiceinit` with `set ngbehavior=hsa` (the kit's own setting) into every run folder.
  Without it ngspice picks a model bin by total width but evaluates it per finger. M5 at 14 fingers of 1 um then
  read a threshold 0.1 V above MB and carried 7.3 uA instead of 14 uA, and the refused nfet_01v8_lvt at W = 5.5 um,
  nf = 2, L = 2 um ("Pclm is not positive") loads normally once the setting is in place.
- The shaper is the inverting band-pass (Rs 1.5 kOhm, Cs 10 pF, Rf 75 kOhm, Cf 200 fF) around a VCVS of gain
  1e6 whose input sits at 0.35 V. A bare VCVS let the timestep collapse at the first picoseconds of some runs, so
  the VCVS has a pole at 1 MHz (1 THz gain-bandwidth, about 20 GHz closed loop) and the deck uses Gear
  integration. The SiPM pulse is -A (exp(-t/50 ns) - exp(-t/1 ns)). A is computed from the closed-form response
  so that one photoelectron peaks at 40 mV, and every delay run prints the peak it saw (40.0 and 80.0 mV).
- Delay runs from VIN crossing the VTH source voltage (rising) to OUT crossing VDD/2, with VTH = peak - 20 mV.
- A forward and reverse DC sweep does not give trip points here: ngspice jumped between the latch's branches inside
  the hysteresis band (forward trip below the reverse one). The ramp bench takes about 5 s, so we used it for the
  exploration too.

## Figures at the five corners

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| td_1pe_od20_ns | 10.00 | 11.32 | 8.74 | 11.11 | 8.53 | 6 max |
| td_2pe_od20_ns | 9.41 | 10.68 | 8.23 | 10.58 | 7.98 | 6 max |
| hyst_mv | 9.01 | 11.78 | 6.21 | 11.52 | 3.04 | 3 to 12 |
| offset_mv (no mismatch) | 0.01 | -0.01 | 0.01 | 0.00 | -0.01 | |
| trip_up_mv / trip_down_mv | 4.51 / -4.50 | 5.88 / -5.90 | 3.11 / -3.10 | 5.76 / -5.76 | 1.51 / -1.53 | |
| idd_low_ua / idd_high_ua | 32.84 / 32.61 | 33.44 / 33.23 | 31.64 / 31.37 | 30.19 / 29.70 | 34.82 / 34.65 | 40 max |
| window_low_v | 0.130 | 0.154 | 0.094 | -0.048 | 0.312 | 0.35 or less |
| window_high_v | 0.618 | 0.624 | 0.594 | 0.492 | 0.744 | 0.43 or more |
| kick_1pe_mv | 3.2 | 3.4 | 3.1 | 3.0 | 3.2 | 2 (stretch) |

Commands, one per corner: `python -m chrel.first delay --corner C`, `python -m chrel.first ramp --corner C`,
`python -m chrel.first supply --corner C` and `python -m chrel.first window --corner C`.

The window edges are saturation edges, as in the architecture's definition: the lower edge is the lowest VIN
(VIN = VTH swept together, 2 mV steps from -0.3 V) at which both M1 and M2 have |Vds| at or above |Vdsat|, and the
upper edge is the highest VIN at which M5 still has |Vds| at or above |Vdsat|. The tail current sags by CLM before
that edge, so we also print tail90_high_v, where the tail current falls to 90 % of its value at the lower edge.
At sf that point is 0.304 V, because the lower edge lies so far down. We take the saturation edges as binding.
They confirm the 0.35 V baseline and the 20 to 60 mV threshold span plus 20 mV of overdrive (0.35 to 0.43 V) at all
five corners, with 38 mV to spare at fs (lower edge) and 62 mV at sf (upper edge).

### Window against the operating point

As a second method, the window edges follow from the operating point with VIN on the baseline
(`python -m chrel.first op --corner C`): the lower edge is Vgs3 - Vsg1 + Vdsat1 and the upper edge is
VDD - Vdsat5 - Vsg1.

| corner | lower edge, op / sweep (V) | upper edge, op / sweep (V) |
|---|---|---|
| tt | 0.139 / 0.130 | 0.585 / 0.618 |
| sf | -0.037 / -0.048 | 0.466 / 0.492 |
| fs | 0.318 / 0.312 | 0.700 / 0.744 |

The lower edges agree within 11 mV. The upper edges from the sweep lie 26 to 44 mV higher, because near the edge
the tail current has sagged and the pair's Vsg and the tail's Vdsat are smaller than at the baseline.

## Offset and mismatch

`python -m chrel.first ramp --corner tt --samples 40` (tt_mm, seeds 1 to 40):

| figure | value |
|---|---|
| offset mean | 1.64 mV |
| offset sigma | 7.52 mV |
| abs(mean) + 3 sigma | 24.2 mV (limit 15, aim 11) |
| hysteresis mean and sigma | 8.74 mV, 3.56 mV |
| hysteresis range | 1.41 to 15.57 mV |
| samples below 3 mV, above 12 mV, below 0.5 mV | 1, 9, 0 |

The offset row fails. The budget at tt left out the latch: M10 to M13 at 0.5 to 0.65 um2 have a sigma of about
14 mV each, and even referred through the ratio of their gm/ID to the pair's they add about 4 mV, as much as the
loads and mirrors at 8 um2. The same latch mismatch moves alpha, which spreads the hysteresis by 3.6 mV.

## Extra cases

a. Hysteresis under mismatch (the 40 samples above). Mean plus and minus 3 sigma is -2.0 to 19.4 mV, so it does not
stay within 3 to 12 mV. No sample lost its hysteresis (none below 0.5 mV), one sat at 1.4 mV and nine above 12 mV.
The predicted failure happens.

b. Delay under mismatch, `python -m chrel.first delay --corner tt --samples 40 --pulses 1`. 34 of the 34 samples
that toggled took longer than 6 ns (mean 10.45 ns, sigma 2.50 ns, 6.55 to 16.67 ns). Six samples failed: five never
toggled (seeds 4, 5, 28, 30, 39, where the offset ate the 20 mV overdrive) and one (seed 18) had OUT high before
the pulse, with VTH only 20 mV above the baseline and an offset below -20 mV. The runner exits 1 for that run.

c. Crossings at 1.14 V, each with `--vdd 1.14 --temp T` on the window, delay (`--pulses 1`), ramp and supply
measures:

| corner | window (V) | td_1pe_od20_ns | hyst_mv | idd_ua |
|---|---|---|---|---|
| ss, 85 C | 0.152 to 0.564 | 11.97 | 11.48 | 32.58 |
| sf, -40 C | -0.152 to 0.328 | 14.75 | 5.64 | 18.38 |
| sf, 85 C | 0.042 to 0.516 | 11.11 | 11.26 | 31.73 |
| fs, -40 C | 0.208 to 0.582 | 10.44 | 6.62 | 31.52 |
| fs, 85 C | 0.404 to 0.764 | 7.21 | 0.10 | 36.52 |

Two crossings fail the window, so the predicted failures happen. At sf, -40 C the window closes at 0.328 V, below
the baseline, and the tail is starved (18.4 uA of supply against 30 uA at sf). At fs, 85 C the window opens only at
0.404 V, the pair sits in triode at the ramp's VTH of 0.39 V, and the hysteresis falls to 0.1 mV. The delay is
over 6 ns at every crossing.

d. First-inverter crowbar (`python -m chrel.first supply --corner C`). With VIN on the baseline C rests at 0.32 V
(sf) to 0.55 V (fs), and the first inverter carries at most 33 nA (fs). With VIN 100 mV below VTH C falls to 0.47 V
at fs and the current to 5 nA. The supply moves by less than 1.3 uA between VIN on the baseline and VIN far from
VTH at every corner. The largest case is the fs, 85 C, 1.14 V crossing, where C rests at 0.59 V and the inverter
carries 0.24 uA (44 nA far from VTH). No corner shows a crowbar current worth a rail-to-rail buffer, but fs is
where one would appear first.

## After extraction

The layout of this sizing (`python -m chrel layout out/trig`, 866.7 um2) passes drc, lvs and pex in
`signoff run signoff/trig.toml`. We ran the first-block delay and ramp decks once more on the netlist that pex wrote
(build/signoff/trig/netlists/trig.spice, Magic's capacitance only), with
`python -m chrel.first delay --corner C --netlist build/signoff/trig/netlists/trig.spice --build build/first_extracted`
and the same for `ramp`. These are our own runs, not signoff's benches, which come with the next part. The kit's
ss section has nominal resistance and capacitance, and the extraction has one value per wire, so ss is not run
with high wiring capacitance here.

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| td_1pe_od20_ns | 14.33 | 16.52 | 12.35 | 16.50 | 12.24 | 6 max |
| td_2pe_od20_ns | 14.12 | 16.85 | 11.98 | 17.24 | 11.69 | 6 max |
| hyst_mv | 9.08 | 11.81 | 6.50 | 11.51 | 3.18 | 3 to 12 |

The hysteresis hardly moves, but the delay grows by 40 to 65 %. The wiring puts 9.0 fF on C and 8.3 fF on D, about
as much as the devices themselves, and the held node must still travel about 0.4 V. A first layout had 12.3 fF on
C with 2.7 fF between C and D, and took 16.1 ns at tt and 18.6 ns at ss. Shield tracks between gate nets, shorter
straps and D on the far channel brought it to the figures above. Drawing the mirror drains between two fingers of
their own device (AABB) would save about 1.2 um2 of drain on C and 0.6 to 0.8 ns, but the mirrors would no
longer share a centroid, so we kept ABBA.

## Attempts

Each line is one family of sizings run at tt and ss first, then at all five corners once it looked worth it.
Runs of the exploration used scratch designs under build/scratch/.

| attempt | sizing | delay 1 pe tt / ss (ns) | hysteresis over the corners (mV) | what limited it |
|---|---|---|---|---|
| 0 | design file as given: pair 40/1, loads and mirrors 8/2 (16 um2), latch 1/0.5 and 1.3/0.5, tail 14 uA | 12.4 / 14.5 | 5.4 (fs) to 15.6 (ss) | load and mirror gates on A and B (about 1 ns), a high first-inverter threshold, window top at sf 0.40 V |
| 1 | latch 0.42/0.35, loads and mirrors 4/1, pair 80/0.5, lvt first inverter, alpha 1.19 to 1.31 | 6.0 / 8.0 | 0.2 to 5.4, offsets to -17 mV at ff and fs | no latching at tt, ff and fs; the lvt inverter tripped on C before the latch; window bottom at fs 0.44 V |
| 2 | pair back to 40/1 and a wide tail for the window, loads 16/0.5 or 8/1, latch 1/0.5, alpha 1.2 | 8.6 / 10.3 | 0.2 (fs) to 4.7 | hysteresis gone at fs, slower pair |
| 3 | latch 1/0.5, loads and mirrors 8/1, wide tail, wide-N first inverter, alpha 1.25 to 1.3 | 9.8 / 11.0 to 10.3 / 11.7 | 0.9 to 8.0 at 1.25, 3.3 to 12.4 at 1.3 | fs against ss: the spread is a factor near 4 |
| final | attempt 3 with a 16 uA tail and alpha 1.29 | 10.0 / 11.3 | 3.0 (fs) to 11.8 (ss) | delay, offset and the 1.14 V crossings, as listed above |

k = 1.5 (more mirror fingers) made the block slower, 10.0 ns at ss, because the added gate area sits on A and B.

## What limits the delay at ss

The best sizing that keeps the window and the hysteresis at every corner takes 11.3 ns at ss, 5.3 ns over the
limit. The fastest sizing we ran (attempt 1) reached 8.0 ns at ss, still 2 ns over, and it failed the window at fs
and the hysteresis at three corners.

- The held node travels far on a small current. D rests at 0.94 V and must fall to about 0.55 V, where it meets C.
  With 10 to 15 fF on D (the mirror drain, two latch gates, the latch drains) and a drive that grows only as
  k gm times the overdrive beyond the trip point, this takes 5 to 7 ns at ss. A sizing with hysteresis makes it
  longer, because the latch holds D harder and trips later (trip_up is 5.9 mV at ss).
- Hysteresis that holds at fs needs a latch with little output conductance (L of 0.5 um, 1 um wide) and mirrors of
  1 um or longer, which add capacitance on C, D, A and B. The hysteresis still spreads by a factor near 4 between fs
  and ss, so alpha has no room left to trade for speed.
- A and B carry the gates of the loads and mirrors, which the offset wants large. Halving them (16 to 8 um2) saved
  about 1.5 ns at ss, and the offset row shows they cannot shrink further.
- Kickback raises the VTH pin by 3.2 to 3.4 mV ahead of the crossing, worth about 0.6 ns at the 1 pe slope.
- After the latch crosses, C still has to climb to the first inverter's threshold, 1.5 to 3 ns.

The current-ratio hysteresis lever from the architecture (a cross-coupled pair with a tail of its own) would set
the hysteresis by a ratio of currents rather than by the latching point, so the latch could be sized for speed.
We did not run it in this work.
