# Decision circuits

The trigger circuit is the ct3 topology of chrel/topologies/ct3.py. This note records its schematic-level sizing
as trig_next, before it was drawn, and the search that led to it. The drawn block, its layout sizing and its
figures after extraction are in doc/notes/trig.md. The file designs/trig_next.toml left main with the switch-over,
and the commands below that name it ran on commit 07a2e88. The runners of this note (chrel.first,
benches/explore/run.py with the candidates of benches/explore/circuits.py, and benches/review/drive.py) left the
repository with commit e04caa8. Their runs rerun only from a checkout, of commit 07a2e88 for trig_next and of
commit 08992b5, the last that holds them, for the candidates. One run of trig_next on commit 07a2e88, and one
each of hc-final, hm-final, ht-final, hc2 and the g2 attempt on commit 08992b5, were repeated and read the figures
below.

trig_next is the ct3 topology sized for the schematic. It keeps
the preamplifier and the mirror stage of hc-final (below), and it takes its hysteresis from a cross-coupled PMOS
pair between C and the first inverter's output E. On the schematic with the wiring allowance it meets every binding
row at the five corners: 4.60 to 5.83 ns of delay, 14.64 mV of offset over the 40 tt samples, 4.9 to 6.6 mV of
hysteresis and 34.5 to 37.4 uA. It misses the aims of 5.1 ns at ss and 12.75 mV, the delay under mismatch (4 and 5
of the 40 tt samples over 6 ns on the 1 and 2 pe pulses) and several 1.14 V and 1.26 V crossings. The sections after it record the search that led
there, from hc-final on.

Every figure in this note comes from transistor-level ngspice runs at schematic level. The runs of trig_next carry
the design file's wiring allowance unless the text says otherwise.

## ct3 with a cross-coupled pair (trig_next)

### Schematic

The preamplifier is hc-final's: the PMOS pair M1 and M2 (80/0.5, bulk on VDD) on the tail M5, NMOS diodes M3 and
M4 with the bleed sources M19 and M20 beside them, biased from M7 and M18. M8 sinks twice the A current from C. The D
branch copies the B current once (M9), and the PMOS mirror M10 and M11 returns it into C at a ratio of 2, so C sees
twice the difference of the branch currents while the D branch carries only one copy.

The cross-coupled pair M12 and M13 sits on the tail H from M6 (2.1 uA). M12 has its gate on C and its drain on E,
M13 its gate on E and its drain on C. While OUT is low, C is low, M12 conducts and Ih flows into E. Once C passes the
first inverter's threshold, E falls, M13 takes over and Ih flows into C, so the falling trip needs Ih more of sink
current than the rising one. The hysteresis is Ih over the transconductance into C, a ratio of currents, and it
is one-sided: without more, the rising trip sits at the balance point and the falling trip Ih lower. M29, a long
NMOS from the bleed bias N, sinks 0.65 uA from C at all times. It moves both trip points up by about 2.4 mV at tt
(w5 against k5h in the attempts below), which centres the offset enough for the offset row while the rising trip
stays within 2 mV of VTH.

The clamp on C has two followers from the replica voltage VCL (M22 to M24). M21 (lvt, 0.42/4) holds C off the rail,
and M30 (standard Vt, 4/0.15) carries most of the clamp current at rest and holds C near 0.41 V at tt, close below
the first inverter's threshold. With VIN 20 mV below VTH at tt, M30 carries 5.0 uA and M21 0.37 uA
(`python -m chrel.first op --corner tt --design designs/trig_next.toml`). Its threshold lies 0.15 to 0.2 V above M21's, so it is in deep subthreshold by the
time C reaches the trip and moves the trip points by a fraction of a millivolt. The first inverter M14 has the
0.5 uA current source M15 as its load. Three inverters (M16 and M17, M25 and M26, M27 and M28) follow E, each skewed
for the rising output edge, so that E carries one small gate.

| device | model | W/L per finger (um) | nf | D, G, S, B | role |
|---|---|---|---|---|---|
| MB | pfet_01v8_lvt | 4 / 1 | 2 | IBIAS, IBIAS, VDD, VDD | reference diode, 2 uA |
| M5 | pfet_01v8_lvt | 4 / 1 | 20 | S, IBIAS, VDD, VDD | tail, 20 uA |
| M1, M2 | pfet_01v8_lvt | 10 / 0.5 | 8 | A (B), VIN (VTH), S, VDD | input pair |
| M3, M4 | nfet_01v8_lvt | 2.2 / 1 | 1 | A (B), A (B), VSS, VSS | diode loads |
| M7, M18 | pfet_01v8_lvt, nfet_01v8_lvt | 4 / 1, 0.5 / 4 | 1 | N | bleed bias, 1 uA |
| M19, M20 | nfet_01v8_lvt | 2.35 / 4 | 1 | A (B), N, VSS, VSS | bleed sources, 4.7 uA |
| M8 | nfet_01v8_lvt | 2.2 / 1 | 2 | C, A, VSS, VSS | mirror of A into C, ratio 2 |
| M9 | nfet_01v8_lvt | 2.2 / 1 | 1 | D, B, VSS, VSS | mirror of B into D, ratio 1 |
| M10, M11 | pfet_01v8_lvt | 1.5 / 0.7 | 1, 2 | D (C), D, VDD, VDD | PMOS mirror, ratio 2 into C |
| M6 | pfet_01v8_lvt | 8.5 / 1 | 1 | H, IBIAS, VDD, VDD | tail of the pair, Ih 2.1 uA |
| M12, M13 | pfet_01v8_lvt | 0.42 / 0.35 | 1 | E (C), C (E), H, VDD | cross-coupled pair |
| M29 | nfet_01v8_lvt | 0.42 / 5 | 1 | C, N, VSS, VSS | centring sink, 0.65 uA |
| M22, M23, M24 | pfet_01v8_lvt, nfet_01v8_lvt | 1 / 1, 1 / 0.15, 1 / 0.15 | 1 | VCL, X | clamp replica, 0.25 uA |
| M21 | nfet_01v8_lvt | 0.42 / 4 | 1 | VDD, VCL, C, VSS | clamp follower |
| M30 | nfet_01v8 | 4 / 0.15 | 1 | VDD, VCL, C, VSS | standard-Vt clamp follower |
| M14, M15 | nfet_01v8_lvt, pfet_01v8_lvt | 3 / 0.15, 2 / 1 | 1 | E | first inverter, 0.5 uA load |
| M16, M17 | nfet_01v8, pfet_01v8_lvt | 0.42 / 0.15, 3 / 0.35 | 1 | F, E | second stage |
| M25, M26 | nfet_01v8, pfet_01v8 | 3 / 0.15, 0.42 / 0.15 | 1 | G, F | third stage |
| M27, M28 | nfet_01v8, pfet_01v8 | 1 / 0.15, 5 / 0.15 | 1, 2 | OUT, G | output stage |

The design file states tail_ua (20), ih_ua (2.125), k = 2 (M8 over M3) and kp = 2 (M11 over M10), and chrel's
reader checks each against the sizes. M3, M4 and M9 are equal, and M8 and M11 are drawn from the fingers of M3 and
M10. The block has 31 devices, 68 fingers and 227 um2 of gate area, against 16 devices and 187 um2 for the first
block drawn at 866.7 um2, so the area is about 1050 um2 scaled by gate area and 1680 um2 scaled by device count. The
second figure lies over the 1500 um2 limit, so the floorplan has to place the many small devices densely.

### Wiring allowance

The allowance comes from the first block's extracted netlist (build/signoff/trig/netlists/trig.spice after
`make signoff`), summed over every wiring capacitor that touches a net. Each net of trig_next takes the value of the
first-block net that joins the same device groups, because both floorplans place the pair, the NMOS loads and
mirrors, the PMOS mirror and the output stage in the same order.

| net | joins in trig_next | first-block net of like span | extracted there (fF) | allowance (fF) |
|---|---|---|---|---|
| A, B | pair drain, diode, bleed source, mirror gate | a, b | 20.3, 17.7 | 20 each |
| S | tail drain, pair sources | s | 62.3, of which 24.2 to VSS from the pair's well on S | 40 |
| C | NMOS and PMOS mirror drains, pair, clamp, sink, first inverter gate | c | 9.0 | 9 |
| D | NMOS mirror drain, PMOS mirror diode and gates | d | 8.3 | 8.3 |
| E | first inverter drains, pair, second stage gates | e | 8.6 | 8.5 |
| H | M6 drain and the pair sources, inside one group | none | | 3 |
| N | bleed bias to M19, M20 and M29 | none, a bias net like IBIAS (17.4) but shorter | | 5 |
| VCL, X | clamp replica | none | | 3, 1 |
| F, G | between the output stages | none | | 3 each |

The pair's well sits on VDD in trig_next, so the capacitance from that well to the substrate moves off S. The
allowance is the same at every corner, while the ss and ff corners of signoff scale the extracted wiring. The
estimate is compared with the extraction once the circuit is drawn. The wiring costs 1.3 to 1.8 ns: the same runs
with `--no-wiring` read 3.41 to 4.25 ns.

### Figures at the five corners

`python -m chrel.first MEASURE --corner C --design designs/trig_next.toml` with MEASURE delay, ramp, supply and
window gives these figures.

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| td_1pe_od20_ns | 5.13 | 5.53 | 4.60 | 5.29 | 5.63 | 6 max |
| td_2pe_od20_ns | 5.25 | 5.83 | 4.74 | 5.54 | 5.35 | 6 max |
| td_od20_ns with `--no-wiring` | 3.75 | 4.02 | 3.41 | 3.82 | 4.25 | |
| trip_up_mv / trip_down_mv | 1.18 / -4.50 | 0.37 / -6.20 | 1.78 / -3.10 | 0.79 / -4.70 | 2.01 / -4.27 | |
| hyst_mv | 5.68 | 6.58 | 4.88 | 5.49 | 6.28 | 3 to 12 |
| offset_mv (no mismatch) | -1.66 | -2.91 | -0.66 | -1.96 | -1.13 | |
| idd_low_ua / idd_high_ua | 36.39 / 34.72 | 36.14 / 34.41 | 35.78 / 33.99 | 34.45 / 32.76 | 37.37 / 36.38 | 40 max |
| window_low_v / window_high_v | 0.142 / 0.714 | 0.166 / 0.718 | 0.096 / 0.688 | -0.042 / 0.582 | 0.330 / 0.846 | 0.35 or less / 0.43 or more |
| kick_1pe_mv / kick_2pe_mv | 0.66 / 1.22 | 0.79 / 1.47 | 0.51 / 1.05 | 0.55 / 1.08 | 0.71 / 1.17 | |

The supply bench also prints the state with VIN 100 mV below VTH, which the ramp reaches but the binding thresholds
never do. It reads 39.6 to 40.9 uA, because the clamp then sources the whole sink current of M8. The state with VTH
60 mV above the baseline was read with a deck that was not kept, so its figures are left out here (the sign-off supply
bench takes it since). The kick figures are the delay bench's own, not the kickback bench's.

### Mismatch over the 40 tt samples

| figure | command | value |
|---|---|---|
| offset | `python -m chrel.first ramp --corner tt --samples 40 --design designs/trig_next.toml` | mean -2.92 mV, sigma 3.91 mV, offset_3sigma_mv 14.64 (limit 15, aim 12.75), range -13.01 to 4.95 mV |
| hysteresis | same run | mean 5.62 mV, sigma 0.33 mV, mean -/+ 3 sigma 4.63 to 6.62 mV, range 4.91 to 6.41 mV |
| delay | `python -m chrel.first delay --corner tt --samples 40 --design designs/trig_next.toml` | 1 pe mean 4.88 ns, sigma 0.97 ns, 2.58 to 7.00 ns, 4 over 6 ns; 2 pe mean 5.14 ns, sigma 0.86 ns, 3.35 to 7.74 ns, 5 over 6 ns; no missing edge |

### Without the pair

`python benches/review/drive.py --design designs/trig_next.toml ramp --corners tt,ss,ff,sf,fs --set M12.drop=1
--set M13.drop=1 --tag no_pair` reads 0.114, 0.114, 0.114, 0.114 and 0.016 mV of hysteresis at tt, ss, ff, sf and
fs, so the pair is the hysteresis element, and a no_cross_pair fault fails the row. The half-width input
(`--set M1.w=5`) reads -32.8, -36.4, -26.8, -33.2 and -35.3 mV of offset, inside the ramp's span.

### Corner crossings

`python -m chrel.first delay|ramp|supply --corner C --vdd V --temp T --design designs/trig_next.toml`, once each.
The delay is the slower of the two pulses.

| crossing | td_od20_ns | hyst_mv | offset_mv | idd_ua |
|---|---|---|---|---|
| ss, 85 C, 1.14 V | 6.42 | 6.48 | -1.56 | 35.29 |
| ss, -40 C, 1.14 V | 8.92 (1 pe), 2 pe no edge | 6.41 | 1.11 | 25.77 |
| ff, 85 C, 1.14 V | 3.65 | 3.38 | -6.77 | 43.32 |
| sf, -40 C, 1.14 V | 7.38 (1 pe), 2 pe no edge | 6.28 | -0.22 | 24.94 |
| sf, 27 C, 1.14 V | 6.16 | 5.56 | -1.37 | 33.02 |
| sf, 85 C, 1.14 V | 5.40 | 5.93 | -3.14 | 36.60 |
| fs, -40 C, 1.14 V | 7.74 | 5.77 | 1.78 | 33.07 |
| fs, 27 C, 1.14 V | 6.62 | 6.71 | 0.06 | 36.61 |
| fs, 85 C, 1.14 V | 4.82 | 8.58 | -8.01 | 42.01 |
| tt, 27 C, 1.26 V | 4.83 | 5.58 | -2.71 | 37.21 |

At 85 C and 1.26 V, `drive.py --design designs/trig_next.toml supply --corners ff,fs --temp 85 --vdd 1.26` reads
46.0 uA (ff) and 52.0 uA (fs), and the ramp reads 2.49 mV of hysteresis at ff and -16.4 mV of offset at fs. At these
hot corners C rests at 0.51 V, close to the first inverter's threshold, so M14 conducts 1.8 uA, E sags, and the
low-threshold M17 of the second stage conducts with it. With M17 at standard Vt the supply there reads 41.9 uA. The cold 2 pe pulse (`--temp -40 --pulses 2`) reads
14.16 ns at ss, 10.54 ns at sf and 7.37 ns at tt at 1.2 V, because the B diode starves while VIN rests 60 mV below
VTH. The window closes at 0.406 V at sf, -40 C, 1.14 V and opens at 0.448 V at fs, 85 C, 1.14 V.

### Attempts

The search went from the sizing that went to review (the candidate ct3-g2 in benches/explore/circuits.py) to
trig_next. Each attempt is `python benches/review/drive.py ct3-g2 MEASURE --corners LIST $WIRE --set ... --tag TAG`,
where WIRE stands for `--cap S=40 --cap A=20 --cap B=20 --cap N=5 --cap C=9 --cap D=8.3 --cap H=3 --cap E=8.5
--cap VCL=3 --cap X=1`, the allowance of the design file, and new nets F, G and E2 carry 3, 3 and 2 fF. The
netlists stay in build/review/ct3-g2/TAG. Delays are the slower pulse at tt, ss, ff, sf and fs, offsets are at tt
without mismatch, and the 40-sample offset is |mean| + 3 sigma.

| tag | change | delay (ns) | offset (mV) | hysteresis (mV) | 40 samples | what limited it |
|---|---|---|---|---|---|---|
| g2 | the sizing that went to review | 5.40 5.91 5.07 6.02 5.26 | -4.80 | 3.4 to 5.6 | 17.58 mV, hysteresis 2.74 mV at mean - 3 sigma | clamp conducting at the trip, one-sided hysteresis |
| a2s1 | sink M25 0.475/4 from C to VSS on N | 6.16 6.70, sf 6.86 | -0.89 | 3.3 to 5.5 | | each mV of rising trip costs about 0.25 ns |
| a2s2 | a2s1 with M21 at 0.42/1 | 6.73 7.52, sf 7.36 | 0.17 | 3.9 to 5.8 | | C travels from 0.29 V |
| b1 | current read-out: M21 drain on F with a 0.5 uA PMOS load, pair between F and E | 9.59 10.39, sf 10.35 | -6.26 | 5.7 to 7.4 | | the load caps the clamp current, so C falls to 0.06 V |
| c1 | clamp current copied into F by a PMOS mirror, NMOS pair, three inverters | 1 pe 31.7 at tt, 2 pe no edge | -7.28 | 7.3 to 9.4 | | the mirror diode swings 0.35 V |
| r1 | clamp as a replica, M21 1/0.15 and M24 0.42/0.15 | 5.28 6.02, sf 5.72 | -6.05 | 1.0 to 5.8 | | the clamp conducts at the falling trip |
| hd2 | loads and mirrors 2.2/1, tail 18 uA, bleeds 2.05/4, M6 8.5, M16 0.6, M17 7 | 5.21 5.74 4.86 5.80 4.93 | -5.24 | 4.1 to 7.5 | 17.43 mV | offset |
| hk1 | hd2 with M6 9 and a sink 0.42/5.5 | 5.68 6.23 5.29 6.32 5.72 | -2.87 | 4.4 to 7.9 | | delay |
| v1 | g2 with the tapered output and the standard-Vt clamp follower | 5.49 5.96 5.14 6.01 5.48 | -4.09 | 3.6 to 5.8 | | offset |
| w3 | v1 with hd2's loads, tail 19 uA and the D branch at ratio 1 (M9 nf 1, M10 and M11 1.5/0.7) | 4.85 5.25 4.49 5.05 5.33 | -4.44 | 3.8 to 7.7 | 18.16 mV, hysteresis 2.92 mV at mean - 3 sigma | offset |
| w5 | w3 with tail 21 uA and bleeds 2.4/4 | 4.81 5.27 4.46 5.04 5.22 | -4.06 | 3.5 to 7.0 | | offset |
| k6 | w5 with a sink M29 0.42/6 | 5.19 5.65 4.83 5.41 6.00 | -2.06 | 3.5 to 7.0 | 15.07 mV, hysteresis 2.69 mV | offset, hysteresis spread |
| k5h | w5 with M29 0.42/5 and M6 9.5 | 5.27 5.72 4.92 5.47 6.15 | -1.97 | 4.1 to 7.9 | 14.97 mV, hysteresis 3.28 mV | fs, where the hysteresis is largest |
| k5p | k5h with M17 and M28 pfet_01v8_lvt at L 0.35 (delay run at ss, sf and fs) | ss 5.44, sf 5.17, fs 5.49 | -2.29 | 3.1 to 7.6 | | the trip points move with the output stage, so OUT switched before the pair regenerated |
| k5lp | k5p with the pair pfet_01v8_lvt 0.42/0.35 | 5.02 5.58 4.47 5.25 5.55 | -1.75 | 5.2 to 7.0 | | the pair now regenerates before OUT switches |
| f1 | k5lp with M6 8.5 | 5.02 5.57 4.47 5.25 5.55 | -1.45 | 4.6 to 6.4 | 14.62 mV, hysteresis 4.45 mV | supply 39.82 uA at fs |
| f3 | f1 with tail 20 uA and bleeds 2.35/4 | 5.22 5.83 4.68 5.49 5.61 | -1.66 | 4.9 to 6.6 | 14.82 mV, hysteresis 4.65 mV | became trig_next |
| trig_next | f3 with M28 pfet_01v8 at L 0.15, which leaked at 85 C and gave 0.05 ns | as above | | | | |
| h2c | trig_next (run with `--design designs/trig_next.toml`) with M24 2/0.15, which lowers the clamp | 5.54 6.21 4.94 5.79 5.87 | -1.14 | 5.0 to 6.5 | | the hot crossings improve (44.5 uA and -10.7 mV at fs, 85 C, 1.26 V), ss fails |

The tapered output, the standard-Vt clamp follower, the D branch and hd2's loads are these `--set` lists:

    taper:    --set M16.net=F,E,VSS,VSS --set M16.w=0.42 --set M17.net=F,E,VDD,VDD --set M17.w=3 --set M25.net=G,F,VSS,VSS --set M25.model=nfet_01v8 --set M25.w=3 --set M25.l=0.15 --set M26.net=G,F,VDD,VDD --set M26.model=pfet_01v8 --set M26.w=0.42 --set M26.l=0.15 --set M27.net=OUT,G,VSS,VSS --set M27.model=nfet_01v8 --set M27.w=1 --set M27.l=0.15 --set M28.net=OUT,G,VDD,VDD --set M28.model=pfet_01v8 --set M28.w=5 --set M28.l=0.15 --set M28.nf=2 --cap F=3 --cap G=3
    clamp:    --set M34.net=VDD,VCL,C,VSS --set M34.model=nfet_01v8 --set M34.w=4 --set M34.l=0.15 --set M21.w=0.42 --set M21.l=4
    D branch: --set M9.nf=1 --set M10.w=1.5 --set M10.l=0.7 --set M10.nf=1 --set M11.w=1.5 --set M11.l=0.7 --set M11.nf=2
    loads:    --set M6.w=8.5 --set M3.w=2.2 --set M3.l=1 --set M4.w=2.2 --set M4.l=1 --set M8.w=2.2 --set M8.l=1 --set M9.w=2.2 --set M9.l=1 --set M5.nf=18 --set M19.w=2.05 --set M20.w=2.05

M29 is named M25 in the tags a2s1 and a2s2, and M30 is M34 in the tags from v1 on. M28 of the tapered output is
pfet_01v8_lvt in k5p to f3. The change in each row adds to the row
it names. A sizing search around g2 (loads at other lengths and areas, the diode share, the pair's length, Ih, the
clamp, the first and output inverters, and an M8 wider than M9 to centre the trips) ran with a lighter allowance
(5 fF on A and B, 4 on E, none on S and N). Its frontier ran from 5.42 ns at sf with 15.6 mV to 6.00 ns with
12.9 mV. A search of changes after the pair, on the same lighter allowance, found the tapered output and the
standard-Vt clamp follower worth 0.6 ns at ss and sf, and found nothing in a split of E and the M12 drain, a
cascode on M14, a capacitor on H or a current comparator with a second follower.

### What limits it

- The offset row and the delay share the rising trip point. The delay grows by about 0.22 ns per mV of rising trip,
  because the 1 pe pulse rises at 4.4 mV/ns at the crossing and slows towards its peak. The offset row needs the
  mean of the two trips within 15 mV less 3 sigma, and the one-sided pair puts the falling trip a whole hysteresis
  below the rising one.
- The offset sigma stays at 3.8 to 4.2 mV in every sizing that meets the delay with the wiring allowance. The pair
  gives 2.4 mV of it, and the loads and mirrors most of the rest. Larger loads and mirrors slow the A, B and D poles,
  which carry 20, 20 and 8.3 fF of wiring, and a larger pair slows the threshold side behind the 10 kOhm source.
- The delay under mismatch follows the rising trip point of each sample. With a sigma of 3.9 mV the slowest of 40
  samples sits about 9 mV above the mean trip, which costs about 2 ns. Holding 6 ns on every sample needs about
  4 ns nominal at tt with the wiring, or about 2.5 mV of sigma. Three structures were tried against it: the
  one-sided pair with a strong clamp (g2, 4 and 4 of 40 over 6 ns), the tapered output with the standard-Vt clamp on
  the lighter allowance (5 and 3 of 40), and trig_next (4 and 5 of 40).
- The wiring costs 1.3 to 1.8 ns in all. On the lighter allowance the 9 fF on C alone cost 0.8 ns.
- The hot crossings draw up to 52 uA and move the offset to -16 mV, because the clamp then sits close to the first
  inverter's threshold. A lower clamp mends most of it and costs 0.4 ns at ss (h2c).
- The cold 2 pe pulse starves the B branch, as on hc-final (finding H3). hc2's keepers on A and B raised the
  40-sample offset from 14.86 to 15.1 to 15.7 mV on the lighter allowance and were not kept. Their effect on the
  cold case was not run.

### Not run for trig_next

- Layout, extraction and `signoff run`.
- The delay_small and kickback benches in signoff form, the 0.1 mV/us ramp and the 200-sample runs.
- Mismatch at corners other than tt, and at the crossings.
- The swapped passive corners, since the schematic has no resistor or capacitor.

## History of the search

We first looked for a decision circuit whose hysteresis is set by a ratio of currents, so that the hysteresis no
longer rides on the latching point of ct3_first's alpha. Every figure below comes from transistor-level ngspice
runs of netlists from benches/explore/circuits.py at schematic level, without layout parasitics, on the benches of
the first block. The best circuit of that search, hc-final, meets every binding row at the five corners and over
the 40 tt mismatch samples, with small margins: 5.69 ns of delay at ss against 6 ns, 12.3 mV of offset against
15 mV and 38.7 uA against 40 uA. It misses the 11 mV offset aim. The cross-coupled pair on a tail of its own
(candidate 1) and the single-ended mirror stage with Ih steered into A or B (candidate 2) miss the delay by 2 to
5.5 ns.

In the final sizings that steer a fixed current Ih (hm-final and hc-final), the hysteresis stayed between 3.8 and
8.6 mV at the five corners and over the 40 samples. It left that range only in attempts where the preamplifier left
its normal operation, with a starved load or the pair in triode. The delay and the offset, not the hysteresis,
decided between the circuits.

### hc-final

#### Schematic

The preamplifier keeps ct3_first's PMOS pair and NMOS diode loads, with three changes.

- The pair is 80/0.5 with its bulk on VDD instead of on the common source S. The well then no longer follows S, so
  the kickback on VTH falls from about 3.3 mV to 0.4 to 0.7 mV at 1 pe. The reverse body bias raises |Vth| of the pair,
  which moves the lower window edge down, so the wider pair still fits the window at fs.
- A long NMOS current source beside each diode (M19, M20) takes 3.6 uA of each 8.5 uA branch. The diodes then carry
  the whole signal current on about 0.58 of the bias current. The mismatch of the diodes and of everything after them
  is scaled down by that share, and a mirror ratio of 2 after them costs less current. Below a share of about 0.5 the
  diode on the low side starves on the 2 pe pulse (60 mV below VTH at rest), and the 2 pe delay then grows to 10 to
  14 ns.
- The loads and mirrors use L = 0.85 um. This length is the trade between the A and B pole and the offset.

The gain stage is candidate 2's. M8 sinks twice the A current from node C, and M9, M10 and M11 return
twice the B current into C through a PMOS mirror. The hysteresis current Ih (M6, 0.6 uA) is steered by OUT into
D (OUT low, which lowers the current into C) or by E straight into C (OUT high). The hysteresis is then 2 Ih over the
transconductance into C, a ratio of currents over gm/ID of the pair. Steering at C rather than at A and B closes the
positive feedback without the A and B pole.

Node C has two more parts. An NMOS follower M21 on a two-diode replica (M23 and M24, biased by M22) stops C at
0.21 to 0.31 V while OUT is low, instead of 0.02 V, so C travels less after the trip. The first inverter has a 1 uA PMOS current
source as its load (M15), so it switches where M14 carries 1 uA. This threshold sits close above the clamp level at
every corner and gives almost no systematic offset (within 0.8 mV at the five corners). With a CMOS first inverter
on an lvt NMOS the clamp still conducted at the threshold and shifted both trip points, by up to 10 mV at ff.

| device | model | W/L per finger (um) | nf | D, G, S, B | role |
|---|---|---|---|---|---|
| MB | pfet_01v8_lvt | 4 / 1 | 2 | IBIAS, IBIAS, VDD, VDD | reference diode, 2 uA |
| M5 | pfet_01v8_lvt | 4 / 1 | 17 | S, IBIAS, VDD, VDD | tail, 17 uA |
| M1, M2 | pfet_01v8_lvt | 10 / 0.5 | 8 | A (B), VIN (VTH), S, VDD | input pair, 80/0.5 |
| M3, M4 | nfet_01v8_lvt | 3.74 / 0.85 | 1 | A (B), A (B), VSS, VSS | diode loads |
| M7 | pfet_01v8_lvt | 4 / 1 | 1 | N, IBIAS, VDD, VDD | bias of the current sources, 1 uA |
| M18 | nfet_01v8_lvt | 0.5 / 4 | 1 | N, N, VSS, VSS | bias diode |
| M19, M20 | nfet_01v8_lvt | 1.8 / 4 | 1 | A (B), N, VSS, VSS | current sources beside the loads, 3.6 uA |
| M8 | nfet_01v8_lvt | 3.74 / 0.85 | 2 | C, A, VSS, VSS | mirror of A into C, ratio 2 |
| M9 | nfet_01v8_lvt | 3.74 / 0.85 | 2 | D, B, VSS, VSS | mirror of B into D, ratio 2 |
| M10 | pfet_01v8_lvt | 2.2 / 1 | 2 | D, D, VDD, VDD | PMOS mirror diode |
| M11 | pfet_01v8_lvt | 2.2 / 1 | 2 | C, D, VDD, VDD | PMOS mirror output |
| M6 | pfet_01v8_lvt | 2.5 / 1 | 1 | H, IBIAS, VDD, VDD | hysteresis current Ih, 0.6 uA |
| M12 | pfet_01v8 | 0.42 / 0.15 | 1 | D, OUT, H, VDD | steers Ih into D while OUT is low |
| M13 | pfet_01v8 | 0.42 / 0.15 | 1 | C, E, H, VDD | steers Ih into C while OUT is high |
| M22 | pfet_01v8_lvt | 1 / 1 | 1 | VCL, IBIAS, VDD, VDD | clamp bias, 0.25 uA |
| M23 | nfet_01v8_lvt | 1 / 0.15 | 1 | VCL, VCL, X, VSS | clamp replica, upper diode |
| M24 | nfet_01v8_lvt | 1 / 0.15 | 1 | X, X, VSS, VSS | clamp replica, lower diode |
| M21 | nfet_01v8_lvt | 0.42 / 1 | 1 | VDD, VCL, C, VSS | clamp follower on C |
| M14 | nfet_01v8_lvt | 2 / 0.15 | 1 | E, C, VSS, VSS | first inverter |
| M15 | pfet_01v8_lvt | 4 / 1 | 1 | E, IBIAS, VDD, VDD | its current-source load, 1 uA |
| M16, M17 | nfet_01v8, pfet_01v8 | 1 / 0.15, 3 / 0.15 | 1 | OUT, E, VSS (VDD), VSS (VDD) | output inverter |

The netlist is HC_FINAL in benches/explore/circuits.py. Every device is a kit MOS, and no m= is used.

#### Figures at the five corners

`python benches/explore/run.py hc-final delay,ramp,supply,window --corners tt,ss,ff,sf,fs --tag confirm`

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| td_1pe_od20_ns | 5.15 | 5.62 | 4.74 | 5.51 | 5.24 | 6 max |
| td_2pe_od20_ns | 5.12 | 5.69 | 4.74 | 5.52 | 5.07 | 6 max |
| hyst_mv | 4.51 | 4.71 | 4.24 | 3.99 | 5.81 | 3 to 12 |
| trip_up_mv / trip_down_mv | 2.21 / -2.30 | 2.11 / -2.60 | 2.58 / -1.66 | 2.81 / -1.17 | 2.41 / -3.40 | |
| offset_mv (no mismatch) | -0.04 | -0.24 | 0.46 | 0.82 | -0.49 | |
| idd_low_ua / idd_high_ua | 35.13 / 37.13 | 35.05 / 36.97 | 34.14 / 36.25 | 33.08 / 34.95 | 36.54 / 38.66 | 40 max |
| window_low_v | 0.094 | 0.116 | 0.054 | -0.092 | 0.286 | 0.35 or less |
| window_high_v | 0.724 | 0.728 | 0.696 | 0.592 | 0.856 | 0.43 or more |
| kick_1pe_mv / kick_2pe_mv | 0.58 / 0.99 | 0.71 / 1.23 | 0.43 / 0.79 | 0.48 / 0.87 | 0.67 / 1.11 | 2 (stretch) |

The kick figures are the delay bench's own, not a kickback bench. The supply is larger with OUT high, partly
because the first inverter's load then carries its 1 uA.

#### Offset and hysteresis over the 40 samples

`python benches/explore/run.py hc-final ramp --corners tt --samples 40 --tag confirm`

| figure | value |
|---|---|
| offset mean, sigma | -0.98 mV, 3.76 mV |
| abs(mean) + 3 sigma | 12.26 mV (limit 15, aim 11) |
| offset range | -11.09 to 6.83 mV |
| hysteresis mean, sigma | 4.60 mV, 0.37 mV |
| hysteresis range | 3.78 to 5.65 mV, no sample below 3 or above 12 |

The same circuit with its devices written in another order (attempt ga below) gave a mean of -0.34 mV and a sigma of
4.13 mV, so 12.73 mV, which means the mismatch draws of a seed follow the order of the instances. The two draws
differ by about the 11 % that 40 samples allow. A Pelgrom sum at the operating point gives a sigma of 4.3 mV, made of the pair
(2.4 mV), the diodes (2.5 mV), M8 and M9 (1.8 mV), M10 and M11 (1.8 mV) and the current sources (0.5 mV).

#### Area

hc-final has 213.5 um2 of gate area in 25 devices and 60 fingers, against 187 um2 in 16 devices for the first
block, whose drawn bounding box is 776 um2. Scaled by gate area this gives about 890 um2, and scaled by device count
about 1210 um2. Both lie under 1500 um2. The floorplan draws only ct3_first, so no layout was drawn. The pair's well is now
on VDD, so the pair could share a well with the other PMOS instead of having its own.

#### What limits it

- Delay. After the trip the drive into C is about 1 uA at 10 to 15 mV of overdrive, and C must climb from the clamp
  level to the first inverter's threshold. The A and B pole and the D pole add about 1 ns. The margin at ss is
  0.31 ns at schematic level, and the wiring on A, B, C and D will take part of it.
- Offset. The diodes and mirrors at L = 0.85 um carry most of the sigma. Lengthening them to 1 um should lower the
  offset (its samples were not run) but put the delay over 6 ns at ss and sf (attempt gb). On the f3 sizing a wider
  pair (WL 58 um2) lowered the offset from 14.4 to 13.7 mV for 0.36 ns more delay at sf (attempt h1).
- Supply. 38.7 uA at fs leaves 1.3 uA. The diode share, and with it the mirror current, cannot fall much further
  without starving the 2 pe case.

#### Departures from the architecture

- The pair's bulk sits on VDD, not on its common source. The no_guard_ring fault assumes the pair's well is a net of
  its own, which no longer holds, so that fault would need another target.
- The current sources beside the loads, the clamp and its replica and the current-source load of the first inverter
  are new bias branches from IBIAS.
- The tool's ct3_first topology and floorplan knew none of these devices. hc-final needs a topology of its own, with the
  matched groups M1 and M2, M3 and M4, M8 and M9, M10 and M11 and M19 and M20, before the tool can size and draw it.

#### Corner crossings at 1.14 V

These are outside the five corners and gate nothing here. We ran them once with `--vdd 1.14 --temp T --pulses 1`.

| crossing | td_1pe_od20_ns | hyst_mv | idd_ua | window (V) |
|---|---|---|---|---|
| ss, 85 C | 6.09 | 4.81 | 36.14 | 0.128 to 0.666 |
| sf, -40 C | 7.46 | 3.72 | 24.40 | -0.196 to 0.416 |
| sf, 85 C | 5.61 | 4.30 | 37.16 | 0.016 to 0.622 |
| fs, -40 C | 6.13 | 5.05 | 34.12 | 0.182 to 0.680 |
| fs, 85 C | 5.78 | 9.05 | 41.09 | 0.396 to 0.882 |

Four crossings fail. The delay is over 6 ns at ss 85 C, sf -40 C and fs -40 C. The window closes at 0.416 V at
sf -40 C, as it did for the first block. At fs 85 C the window opens at 0.396 V and the supply reaches 41.1 uA.

### Candidate 2 as planned: hm-final

The preamplifier is ct3_first's (pair 40/1 with its bulk on S, loads 8/1, tail 18 uA). M8 sinks the A current from C, M9
and the PMOS mirror M10 and M11 return the B current into C, and OUT and E steer Ih (0.25 uA) into A or B, so that
the hysteresis is about 2 Ih over gm of the pair. Two inverters follow C.

| device | model | W/L per finger (um) | nf | D, G, S, B |
|---|---|---|---|---|
| MB | pfet_01v8_lvt | 4 / 1 | 2 | IBIAS, IBIAS, VDD, VDD |
| M5 | pfet_01v8_lvt | 4 / 1 | 18 | S, IBIAS, VDD, VDD |
| M1, M2 | pfet_01v8_lvt | 5 / 1 | 8 | A (B), VIN (VTH), S, S |
| M3, M4 | nfet_01v8_lvt | 4 / 1 | 2 | A (B), A (B), VSS, VSS |
| M8, M9 | nfet_01v8_lvt | 4 / 1 | 2 | C (D), A (B), VSS, VSS |
| M10 | pfet_01v8_lvt | 4 / 1 | 1 | D, D, VDD, VDD |
| M11 | pfet_01v8_lvt | 4 / 1 | 1 | C, D, VDD, VDD |
| M6 | pfet_01v8_lvt | 1 / 1 | 1 | H, IBIAS, VDD, VDD |
| M12 | pfet_01v8 | 0.42 / 0.15 | 1 | A, OUT, H, VDD |
| M13 | pfet_01v8 | 0.42 / 0.15 | 1 | B, E, H, VDD |
| M14 | nfet_01v8_lvt | 1 / 0.15 | 1 | E, C, VSS, VSS |
| M15 | pfet_01v8 | 0.42 / 1 | 1 | E, C, VDD, VDD |
| M16, M17 | nfet_01v8, pfet_01v8 | 1 / 0.15, 2 / 0.15 | 1 | OUT, E, VSS (VDD), VSS (VDD) |

`python benches/explore/run.py hm-final delay,ramp,supply,window --corners tt,ss,ff,sf,fs --tag confirm` and
`python benches/explore/run.py hm-final ramp --corners tt --samples 40 --tag confirm`:

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| td_1pe_od20_ns | 8.94 | 9.83 | 8.11 | 9.29 | 9.04 | 6 max |
| td_2pe_od20_ns | 8.66 | 9.55 | 7.84 | 9.08 | 8.70 | 6 max |
| hyst_mv | 6.91 | 6.77 | 7.91 | 6.04 | 8.31 | 3 to 12 |
| offset_mv (no mismatch) | -1.94 | -1.02 | -2.85 | -0.91 | -3.64 | |
| idd_ua | 37.12 | 37.82 | 35.74 | 33.59 | 39.51 | 40 max |
| window (V) | 0.136 to 0.610 | 0.160 to 0.616 | 0.098 to 0.588 | -0.042 to 0.484 | 0.320 to 0.736 | 0.35 to 0.43 |
| kick_1pe_mv | 3.36 | 3.47 | 3.19 | 3.02 | 3.31 | 2 (stretch) |

Over the 40 samples the offset is -2.16 mV of mean and 6.57 mV of sigma, so 21.9 mV, and the hysteresis is
6.93 mV of mean and 0.65 mV of sigma (5.81 to 8.58 mV). The gate area is 202 um2, about 830 to 840 um2 drawn by
either scaling.

It misses the delay by 2.1 to 3.8 ns and the offset by 6.9 mV. A and B carry 16 um2 of load and mirror gate each,
which puts a pole of about 0.75 ns there (estimated from the operating point). C rests at 0.06 to 0.10 V and must
climb about 0.6 V on about 1 uA. The kickback of 3.0 to 3.5 mV is worth about 0.8 ns at the 1 pe slope. Four matched
groups (pair, loads, mirrors, PMOS mirror) add up to the 6.6 mV sigma.

### Candidate 1 as planned: ht-final

ct3_first with the cross-coupled PMOS pair M12 and M13 on a tail of its own (M7, Ih), and ct3_first's diodes M10 and M11 taking
the rest of the mirrored current.

| device | model | W/L per finger (um) | nf | D, G, S, B |
|---|---|---|---|---|
| MB | pfet_01v8_lvt | 4 / 1 | 2 | IBIAS, IBIAS, VDD, VDD |
| M5 | pfet_01v8_lvt | 4 / 1 | 16 | S, IBIAS, VDD, VDD |
| M1, M2 | pfet_01v8_lvt | 5 / 1 | 8 | A (B), VIN (VTH), S, S |
| M3, M4 | nfet_01v8_lvt | 4 / 1 | 2 | A (B), A (B), VSS, VSS |
| M8, M9 | nfet_01v8_lvt | 4 / 1 | 2 | C (D), A (B), VSS, VSS |
| M10, M11 | pfet_01v8_lvt | 1 / 0.5 | 1 | C (D), C (D), VDD, VDD |
| M7 | pfet_01v8_lvt | 4 / 1 | 12 | T, IBIAS, VDD, VDD |
| M12, M13 | pfet_01v8_lvt | 2 / 0.5 | 1 | C (D), D (C), T, VDD |
| M14, M15 | nfet_01v8, pfet_01v8 | 1 / 0.15, 0.42 / 0.15 | 1 | E, C, VSS (VDD), VSS (VDD) |
| M16, M17 | nfet_01v8, pfet_01v8 | 1 / 0.15, 2 / 0.15 | 1 | OUT, E, VSS (VDD), VSS (VDD) |

`python benches/explore/run.py ht-final delay,ramp,supply,window --corners tt,ss,ff,sf,fs --tag confirm`:

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| td_1pe_od20_ns | 9.81 | 11.49 | 8.44 | 10.72 | 9.28 | 6 max |
| td_2pe_od20_ns | 9.42 | 11.05 | 8.11 | 10.51 | 8.72 | 6 max |
| hyst_mv | 6.19 | 11.35 | 2.47 | 6.88 | 4.31 | 3 to 12 |
| idd_ua | 32.76 | 33.38 | 31.51 | 30.11 | 34.75 | 40 max |
| window (V) | 0.130 to 0.618 | 0.154 to 0.624 | 0.094 to 0.594 | -0.048 to 0.492 | 0.312 to 0.744 | 0.35 to 0.43 |

The flip needs a cross-coupled transconductance above the diodes' conductance. The diodes carry the mirrored
current less Ih, so the pair only latches once Ih is most of the mirrored current (12 uA of 16 uA). Then the
hysteresis is again set by the latching point, and it spreads as widely as the first block's (2.5 to 11.4 mV).
With Ih of 4 or 8 uA there was no hysteresis (0.2 to 0.3 mV), and with weak diodes (0.42/2) C and D both fell to
VSS and OUT never rose. We stopped after this short look, so no mismatch samples were run. The gate area is
236 um2, about 830 to 980 um2 drawn.

### Attempts

Each attempt is a set of `--set DEVICE.FIELD=VALUE` changes on one of the bases hm, ht, hb, hc or hr in
circuits.py, run under its own tag. Its netlist stays in build/explore/CANDIDATE/TAG/block.spice. Delays are the
larger of the 1 pe and 2 pe figures unless a pulse is named.

| tag | change | delay (ns) | hysteresis (mV) | offset, 40 samples (mV) | what limited it |
|---|---|---|---|---|---|
| hm base | candidate 2, PMOS mirror 2/2 | 16.0 tt, 2 pe no edge | 8.8 | | M9 in triode, D at 0.2 V |
| hm p4_1, p8_2 | PMOS mirror 4/1 or 8/2 | 10.4, 13.4 tt | 8.8, 8.9 | | D pole |
| hm a1 to a4 | lvt first inverter, Ih 0.25 uA, weak inverter PMOS, tail 18 uA | 8.9 to 9.3 tt | 6.6 to 7.6 | 21.9 (a3) | C travel, A and B pole |
| ht t1 to t4 | Ih 1 to 4 uA, diodes 0.42/2 | no edge | none | | C and D at VSS |
| ht u4, u8, u12 | Ih 4, 8, 12 uA, diodes 1/0.5 | no edge, 10.9, 11.5 ss | 0.2, 0.2, 4.3 to 11.4 | | latching point |
| hb b1 to b3 | current sources beside the loads, share 0.43, mirror ratio 2.4 | 8.4 to 10.4 tt, 9.1 ss | 6.9 to 8.4 | | 41.9 uA at ss, A pole |
| hb e3 | loads and mirrors at L 0.5 | 6.4 tt | | | offset (not run) |
| hc c1 to c3 | Ih steered into C or D | 8.3 to 8.6 tt | 5.6 to 7.4 | | A, B and D poles |
| hc grid | share 0.15 to 0.4, L 0.7 or 1, ratio 1.5 or 2.5 | 7.4 to 13.0 tt | 5 to 33 | 12.7 (0.4, 0.7, 2.5), 10.9 (0.4, 1, 2.5) | share 0.15 starves, 0.4 starves on 2 pe (13.6 ns sf) |
| hc r3 | share 0.55, L 0.7, ratio 2, tail 16 uA | 7.3 tt, 7.7 sf | 5.2 to 5.6 | 17.0 | C travel |
| hc k1, k4 to k7 | clamp on C | 5.7 to 6.5 tt, 6.9 to 7.2 ss | 3.9 to 7.3 | | clamp gave -3 to -42 mV of systematic offset |
| hc m1 to m3, q1 to q3 | clamp with a CMOS first inverter, lvt or not | 6.7 to 8.2 ss, 10.4 sf (q1) | 4.3 to 7.3 | | C travel, 2 pe starves at share 0.45 (q1) |
| hc p2, p15 | m1 with L 1 or 0.85 | 8.3, 7.7 ss | 5.1 to 5.5 | | delay |
| hr r1 to r10 | C tied to D through a triode NMOS, PMOS read-out | 6.8 to 11.5 tt | 5.4 to 5.5 | | read-out skew gave -4 mV |
| hc w1 | pair 80/0.5, bulk on S | 6.3 ss | 4.5 to 10.5 | | window opens at 0.414 V at fs |
| hc w4, w5, w6 | pair 80/0.5, 60/0.75, 40/1, bulk on VDD | 5.9, 6.0, 6.3 ss | 3.8 to 5.8 | 16.0 (w4) | offset mean -2.6 mV |
| hc y1, y2 | w4 with a second clamp follower on D | 6.0 ss | 3.7 to 5.7 | | offset unchanged (-2.3 mV at tt) |
| hc z1, z2, z3 | w4 without the clamp, with a plain first inverter, with the bulk on S (ramp at tt only) | | 4.5 to 4.8 | | offset -1.0, -1.0, -2.4 mV, so about 1.4 mV came from the clamp near the lvt inverter's threshold |
| hc c21a to c21c | w4 with the clamp lowered | 6.0 to 6.3 ss | 4.5 to 4.6 | | offset -1.6 to -1.9 mV at tt |
| hc x1, x2 | w4 with L 0.85 or 1 | 6.3, 7.0 ss | 4.3 to 4.5 | 14.6 (x1) | delay |
| hc e1 to e6 | first inverter with a 1 uA current-source load, clamp raised | 5.4 to 6.0 ss | 3.8 to 4.3 | | hysteresis near 3.8 mV |
| hc f1, f3 | e6 with L 0.85 or 0.7, Ih 0.55 uA | 6.02, 5.52 sf | 3.9 to 5.7 | 13.0, 14.4 | delay at sf, offset |
| hc h1, h2 | f3 with pair WL 58 um2, larger clamp | 5.9, 5.6 sf | 4.0 to 4.4 | 13.7, 14.5 | delay, offset |
| hc i1 to i3 | f1 with M17 3 um, or tail 17 uA and 1 uA bias branch | 5.7 to 5.8 sf | | | |
| hc j1 to j3 | f1 with both, five corners | 5.64 ss | 3.7 to 5.3 | | hysteresis 3.7 mV at sf |
| hc ga, gb | f1 with both, Ih 0.6 uA, L 0.85 or 1 | 5.69 ss, 6.29 ss | 4.1 to 5.8 | 12.7 (ga) | ga became hc-final |

### hc2

hc2 is a revision of hc-final aimed at the high findings H1 to H4 of doc/design_review.rst. Every figure in this
section carries the wiring of H2, 9 fF on C and 8.3 fF on D, added by `benches/review/drive.py` (`--cap C=9 --cap
D=8.3`). The rows marked "all wiring" also carry 5 fF on A and B and 3 fF on E. The netlist is HC2 in
benches/explore/circuits.py.

#### Changes against hc-final

| device | hc-final | hc2 | reason |
|---|---|---|---|
| M9 | 3.74 / 0.85, nf 2 | 3.74 / 0.85, nf 1 | the D branch copies the B diode current once, not twice |
| M10 | 2.2 / 1, nf 2 | 1.1 / 0.5, nf 1 | short PMOS mirror, so the D pole stays fast at half the current |
| M11 | 2.2 / 1, nf 2 | 1.1 / 0.5, nf 2 | PMOS ratio of 2 restores twice the B current into C |
| M6 | 2.5 / 1 | 1.3 / 1 | Ih steered into D is now doubled by M11, so Ih is halved |
| M21 | 0.42 / 1 | 1.2 / 1 | the clamp holds C higher, so C travels less after the trip |
| M17 | 3 / 0.15 | 4 / 0.15 | output pull-up |
| M25, M26 | | nfet_01v8_lvt 0.42 / 2, D VDD, G VCL, S A (B), B VSS | keepers on A and B |

The D branch now carries the B diode current once, so the mirrors draw 2 I(A diode) + I(B diode) instead of twice the
sum. This takes 4.9 to 5.7 uA off the supply at the hot and fast crossings. In operating points of hc-final with the
keepers added, B stays at 0.43 to 0.48 V while the pair steers away from it at the 2 pe rest at -40 C, where
hc-final lets B fall to 0.28 V. In normal operation they
carry 0.03 to 0.08 uA each, on both sides. They are appended after the other devices, so that the mismatch draws of
the existing instances stay those of hc-final with the same names. hc2 has 204.6 um2 of gate area in 27 devices.

#### Figures at the five corners

`python benches/review/drive.py hc2 MEASURE --corners tt,ss,ff,sf,fs --cap C=9 --cap D=8.3 --tag TAG` gives
these figures, with the tags wire_cd (delay), ramp, supply and window. The window run carries no wiring. The "all
wiring" rows add `--cap A=5 --cap B=5 --cap E=3` under the tag wire_all.

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| td_1pe_od20_ns | 5.23 | 5.53 | 5.04 | 5.16 | 5.92 | 6 max |
| td_2pe_od20_ns | 4.98 | 5.34 | 4.77 | 5.04 | 5.48 | 6 max |
| td_1pe_od20_ns, all wiring | 5.48 | 5.82 | 5.24 | 5.40 | 6.16 | 6 max |
| td_2pe_od20_ns, all wiring | 5.23 | 5.62 | 4.97 | 5.29 | 5.70 | 6 max |
| hyst_mv | 4.13 | 4.21 | 3.91 | 3.66 | 5.51 | 3 to 12 |
| offset_mv (no mismatch) | -0.69 | -1.69 | 0.66 | -1.32 | 0.46 | |
| idd_ua | 33.00 | 33.10 | 32.05 | 31.04 | 33.95 | 40 max |
| window (V) | 0.096 to 0.724 | 0.118 to 0.728 | 0.054 to 0.696 | -0.092 to 0.592 | 0.286 to 0.856 | 0.35 to 0.43 inside |
| kick_1pe_mv | 0.59 | 0.73 | 0.45 | 0.49 | 0.69 | 2 (stretch) |

With the wiring on C and D alone, every delay lies under 6 ns, with 0.08 ns left at fs. With all wiring the fs 1 pe
delay reads 6.16 ns. The supply bench also prints the state 100 mV below VTH, which is not part of idd_ua. It reads
up to 38.45 uA at the five corners and 38.65 uA at fs, 85 C, 1.26 V, because the clamp then sources the whole C
current.

#### Mismatch, cold and supply crossings

| case | command | figure |
|---|---|---|
| offset, 40 tt samples | `drive.py hc2 ramp --corners tt --samples 40 --cap C=9 --cap D=8.3 --tag mc_ramp` | mean -2.01 mV, sigma 4.86 mV, abs(mean) + 3 sigma 16.58 mV (limit 15), range -13.40 to 7.03 mV |
| hysteresis, 40 tt samples | same run | 3.36 to 5.56 mV, mean 4.19 mV, sigma 0.45 mV |
| delay, 40 tt samples | `drive.py hc2 delay --corners tt --samples 40 --cap C=9 --cap D=8.3 --tag mc_delay` | 1 pe mean 5.02 ns, sigma 1.24 ns, 2.43 to 7.68 ns, 7 over 6 ns; 2 pe mean 4.85 ns, sigma 0.97 ns, 2.85 to 6.96 ns, 4 over 6 ns |
| 2 pe at -40 C, 1.2 V | `drive.py hc2 delay --corners ss,sf,tt --temp -40 --pulses 2 --cap C=9 --cap D=8.3 --tag cold_2pe` | 8.85 ns ss, 7.33 ns sf, 6.12 ns tt |
| 2 pe at -40 C, 1.14 V | as above with `--corners ss,sf --vdd 1.14 --tag cold_2pe_114` | 11.86 ns ss, 10.73 ns sf |
| supply at 85 C, 1.14 V | `drive.py hc2 supply --corners ff,fs --temp 85 --vdd 1.14 --cap C=9 --cap D=8.3 --tag x_85_114` | 36.51 uA ff, 35.97 uA fs |
| supply at 85 C, 1.26 V | as above with `--vdd 1.26 --tag x_85_126` | 37.55 uA ff, 37.42 uA fs |

The same hc-final runs with the wiring on C and D (tags x2b0-d, x2b0-c and x2b0-s1 to x2b0-s3, run on
hc-final with the same options) read 5.98, 6.66, 5.56, 6.45 and 6.17 ns at the five corners, 12.88, 11.05 and 7.92 ns
for the cold 2 pe case at ss, sf and tt, and 43.25 uA (ff) and 42.29 uA (fs) at 85 C and 1.26 V.

#### Attempts

Each attempt is `python benches/review/drive.py hc-final MEASURE --corners LIST --cap C=9 --cap D=8.3 --set ...
--tag TAG`, and the netlist stays in build/review/hc-final/TAG/block.spice. Delays are the larger of the 1 pe and
2 pe figures at tt and ss unless other corners are named. Keepers means M25 and M26 of hc2, added with `--set`
under the names MK1 and MK2. The screens v1 to v4 ran the delay, the cold 2 pe case, the supply crossings and the
ramp under TAG-d, TAG-c, TAG-s1 to TAG-s3 and TAG-r. The operating points named in the
last column were read with a deck that was not kept, so they are given without figures.

| tag | change against hc-final | delay tt, ss (ns) | other figures | what limited it |
|---|---|---|---|---|
| q1 | M17 pfet_01v8_lvt 4 / 0.35 | 5.78, 6.55 | | 0.2 ns only |
| q2, q4 | M17 5 um, or M16 0.6 um with M17 4 um | 5.89, 6.57 | | E falls slowly, not OUT |
| q3, qe | M14 4 / 0.15 or 4 / 0.5 | 5.92, 6.52 and 6.23, 6.75 | | |
| qa | tail 20 uA (M5 nf 20) | 5.55, 6.07 | | supply |
| qb | ratio 3 (M8 to M11 nf 3) | 6.15, 6.96 | | A and D poles grow with the mirrors |
| cl1, cl2, cl4 | M21 width 1, 2, 4 um | 5.63, 6.14; 5.13, 5.50; 4.38, 4.57 | offset at tt -0.3, -1.4, -4.4 mV, at ss -0.7, -2.6, -7.0 mV, least hysteresis 4.0, 3.3, 2.0 mV | a clamp conducting at the trip lowers the hysteresis and gives offset |
| qf | M21 L 0.5 um | 5.83, 6.45 | | |
| p12, p16 | pair 120 / 0.5 or 160 / 0.5 | 6.22, 6.96; 6.49, 7.30 | | drain capacitance on A and B |
| w1, w2, w3 | loads and mirrors 2.2 / 0.5, PMOS mirror 1.1 / 0.5 nf 2, both | 5.29, 5.76; 5.30, 5.89; 4.63, 5.12 | Pelgrom sigma about 5.9 mV for w3 (calculated) | offset |
| pm | PMOS mirror 1 / 1 nf 2, 1.3 / 1.15, 0.7 / 1 nf 2 | 6.28, 6.91; 6.79, 7.51; 6.47, 7.14 | systematic offset +1.2 to +2.6 mV | M11 runs at another Vds than M10 |
| q5, q6 | D branch at ratio 1, PMOS 1:2 at 2.2 / 1 or 1.1 / 0.5 | 7.45, 8.08; 6.10, 6.55 | ramp not run | |
| r2.2_1, r1.5_1, r1.5_0.7 | as q5 with PMOS 2.2 / 1, 1.5 / 1 or 1.5 / 0.7 and M6 1.67 um | 6.84, 7.55; 6.85, 7.56; 6.16, 6.67 | hysteresis 5.4 to 5.7 mV, offset +0.3 to +1.6 mV | delay |
| k1 | keepers 0.42 / 2 from VCL | 6.03, 6.61 | cold 2 pe 10.47 ss, 9.01 sf, 6.67 tt | D still rises close to VDD at ss |
| (op) | keepers with the gate on S | | B held only within a few mV of the baseline | S lies too low |
| x2_cold1 | hc-final, 1 pe at -40 C | | 7.98 ns ss, 7.15 ns sf | cold ss is slow without starving |
| v1 | M21 1.5 um, M17 lvt 4 / 0.35, keepers, tail 16 uA | 5.36, 5.91; sf 5.96, fs 5.63 | 42.76 uA at fs, 85 C, 1.26 V, hysteresis 2.95 mV at ff | E sags at the raised clamp and the lvt M17 conducts |
| v2 | M21 1.2 um, M6 2.8 um, keepers, tail 16 uA | 5.85, 6.29; sf 6.42 | 40.22 uA at ff, 85 C, 1.26 V | delay, supply |
| v3 | D ratio 1, PMOS 1.5 / 0.7, M6 1.8 um, M21 1.2 um, M17 lvt, keepers | 5.58, 6.05; fs 6.33 | 39.76 uA at fs, 85 C, 1.26 V | fs delay |
| v4 | as v3 with PMOS 1.3 / 0.6, M6 1.6 um, M17 4 / 0.15 | 5.56, 5.88; fs 6.32 | 37.4 uA at most, offset 15.05 mV (v4mc) | fs delay, offset |
| v5 | as v4 with PMOS 1.1 / 0.5, M6 1.3 um | 5.23, 5.53; fs 5.92 | offset 16.58 mV (v5mc) | offset, became hc2 |
| v6 | as v4 with M6 1.3 um | 5.43, 5.75; fs 6.15 | | fs delay |
| v7 | as v5 with PMOS 0.8 / 0.7 | 5.97, 6.31; fs 6.99 | offset 13.32 mV (v7mc) | fs delay |

#### What hc2 answers

- H2 is answered with the wiring on C and D, with 0.08 ns left at fs. With 5 fF on A and B and 3 fF on E as well,
  fs reads 6.16 ns, so H2 is not answered for the full wiring.
- H4 is answered. The supply reads 37.6 uA at most at 85 C with 1.14 V and 1.26 V, and 34.0 uA at most at the five
  corners.
- H3 is not answered. The cold 2 pe delay falls from 12.88 to 8.85 ns at ss and from 11.05 to 7.33 ns at sf, and
  reads 6.12 ns at tt, all at 1.2 V. At 1.14 V it reads 11.86 ns (ss) and 10.73 ns (sf). The 1 pe pulse is slow at
  cold ss as well (7.98 ns on hc-final), so the keepers alone cannot bring this case under 6 ns.
- H1 is not answered. With the wiring on C and D, 7 of the 40 tt samples read over 6 ns on the 1 pe
  pulse (at most 7.68 ns) and 4 on the 2 pe pulse (at most 6.96 ns), against 6 and 4 of 40 for hc-final without
  wiring. The offset spread grew, so the lower nominal delay does not carry over to the slow samples.
- H5 is worse than on hc-final. The short PMOS mirror raises the offset to 16.58 mV over the 40 samples, which
  breaks the 15 mV row that hc-final met at 12.26 mV. The slower v7 mirror gives 13.32 mV, but 6.99 ns at fs.
- Hysteresis (3.66 to 5.51 mV at the five corners, 3.36 to 5.56 mV over the samples) and the window (0.286 V at fs
  against 0.35 V, 0.592 V at sf against 0.43 V) hold.

The attempts trace one trade. Every change that shortens the A, B and D poles enough for the wiring spends offset,
and every change that keeps the offset under 15 mV leaves fs or ss over 6 ns. Within this topology we found no sizing
that meets the delay with wiring, the offset and the supply together. Meeting H1 would need a nominal tt delay near
4 ns with the wiring, because the delay follows the rising trip point at the input slope of the 1 pe pulse.

#### Not run for hc2

- Layout, extraction and `signoff run`.
- The delay_small, kickback, line, range and power-up benches, and the crossings other than those listed.
- Mismatch samples at corners other than tt, and the delay under mismatch at any corner but tt.
- The window at 1.14 V and at -40 C.

## Runners

The runs of this note were made with two runners on the decks of chrel.first (benches/first), which have left the
repository.

- `python benches/explore/run.py CANDIDATE MEASURES --corners LIST [--samples N] [--pulses 1,2] [--vdd V] [--temp T]
  [--set DEVICE.FIELD=VALUE] [--cap NODE=FF] --tag TAG` wrote the netlist of a candidate of circuits.py and ran the
  delay, ramp, supply and window measures of chrel.first on it, one ngspice thread a run and at most three at once.
- `python benches/review/drive.py CANDIDATE MEASURE` took the same options and added the line, range and power-up
  decks of benches/review and `--shift`, a source in series with the gate of one device.
- `--design FILE` ran a design file in place of a candidate, and `--set` took `DEVICE.drop=1` and
  `DEVICE.net=D,G,S,B` as well as sizes.
- `--cap NODE=FF` put a capacitor from the block's internal node to ground into the bench deck. The hc2 delay at tt
  with `--cap C=9 --cap D=8.3` read 5.23 ns (1 pe) and 4.98 ns (2 pe) with the capacitors in the deck, as it did
  with them inside the block.
- benches/explore/sizes.py turned a share, a length and a mirror ratio into `--set` values for hc, which the hc
  grid of the attempts used.

Schematic runs of a design file now go through `python3 -m chrel.runs`, on the sign-off decks with the wiring
inside the block. It takes `--set`, `--cap`, `--no-wiring` and `--shift` in the same sense, but it runs design
files only, so none of the candidates.

## Not run

- No layout, extraction or `signoff run` of any candidate, so every delay lacks wiring and junction parasitics.
- The delay_small, kickback, line and range benches, the 0.1 mV/us ramp and the 200-sample runs.
- Delay under mismatch, and mismatch samples at any corner but tt.
- Mismatch samples of ht-final and of most attempts (the table lists those run).
- The crossings for hm-final and ht-final, and for hc-final the 2 pe pulse, ss at -40 C, ff at 85 C, tt at 1.26 V
  and the swapped passive corners.
