Design review
=============

The ct3 plan was reviewed before the first block was built, and the findings were fixed in the plan. This table
follows each finding to the run or test that shows it closed. A covering test that belongs to a later part of the
tool is named as such, and the finding stays open on signoff/pending until that part exists.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - R1
     - With the offset-sized NMOS load on the regenerating nodes, the held node rested at 0.09 V and had to travel
       about 0.5 V on less than 1 uA. The 1 pe, 20 mV case took 28 to 30 ns at tt and never toggled at ss.
     - high
     - The preamplifier got low-impedance diode loads, and a small latch fed by mirrored currents does the
       decision. Delay is modelled as charge moved by the mirrored current difference.
     - Transients of the hand sizing on the 1 pe and 2 pe pulses, in the first-block notes. The first block still
       misses: 10.0 ns at tt and 11.3 ns at ss on the schematic, 14.3 and 16.9 ns after extraction, so
       trig:spec:delay_od20 stays open. The delay bench on the extracted netlist comes with the benches, and the
       delay model check with chrel size.
   * - R2
     - The input window was stated at tt only. At fs the pair sat in triode at a 0.30 V baseline and hysteresis fell
       below 1 mV. At sf a VTH of 0.44 V starved the tail to 5.2 uA.
     - high
     - The window is a sizing constraint at every corner. The loads run in weak or moderate inversion, the baseline
       is 0.35 V, and the binding thresholds lie 20 to 60 mV above it.
     - DC sweeps of the tail current against VIN at all five corners, in the first-block notes. The range bench
       and the window model check come with the benches and with chrel size.
   * - R3
     - A ramp of 20 mV/us moved each trip point by 1.3 to 2.3 mV, and a span of +/-20 mV missed the half-width
       fault, which voided the run instead of catching the fault.
     - high
     - The ramp runs at 0.5 mV/us over VTH +/- 100 mV.
     - The ramp bench of signoff/trig.toml. tests/test_trips.py holds its trip points against a 0.1 mV/us ramp
       and DC sweeps at tt on the schematic: the slow ramp and the rising sweep agree within 0.25 mV, and the
       falling sweep is a listed miss, because it loses the high state. The half_width_input fault is caught by
       the offset row (doc/notes/benches.md).
   * - R4
     - The weak-inversion law 2 n UT ln(alpha) does not hold for a pair at gm/ID of 11 to 13 /V. At alpha 1.09
       four corners read above 12 mV, and at fs the pair's output conductance cancelled the positive feedback.
     - high
     - Hysteresis is taken from the tables at every corner, with output conductances included.
     - Hysteresis from the ramp at all five corners in the first-block notes: 3.0 mV (fs) to 11.8 mV (ss), inside
       the row with almost no margin at either end. The model against the ramp bench comes with chrel size.
   * - R5
     - The offset budget referred the load mismatch through 0.5 where it is about 1.1 at the trip point. Forty
       samples with 2/1 loads gave 14.7 to 17.1 mV.
     - high
     - Offset is referred at the trip point through gm/ID ratios, and loads and mirrors have 8 um2 or more each.
     - The 40-sample offset estimate of the first-block notes misses at 24.2 mV, because the budget left out the
       small latch devices (about 4 mV of sigma). The offset row with 40 samples on the extracted netlist comes
       with the ramp bench, and the model check with chrel size.
   * - R6
     - 1 pe at 50 mV overdrive puts VTH below the baseline. A failed stretch measure in the same deck voids the
       binding delay figure.
     - medium
     - 1 pe overdrives are 10, 20 and 30 mV. The stretch and 4 pe cases have their own deck.
     - The delay and delay_small benches. td_od10_ns sits in delay_small, allowed to fail, and not in delay:
       a mismatch sample whose rising trip lies above 10 mV has no edge there, so it can fail on a good design.
   * - R7
     - The further sizings have configurations of their own names, and a locked list with rows for trig alone
       would refuse their pending rows.
     - medium
     - The locked list holds the row ``trig*:*``.
     - ``signoff lock`` in CI, through ``signoff run``.
   * - R8
     - ct3-native followers of 4/0.5 give 8.5 mV of sigma alone, and sized for offset their shift reaches
       +0.33 V at sf.
     - medium
     - Followers and their sinks enter every budget, and ct3-native is listed out of reach after three recorded
       attempts if no size meets them.
     - The ct3-native sign-off run (chrel:native).
   * - R9
     - The tables swept VGS from 0 V, where a native device already carries 20 to 109 uA.
     - medium
     - The native device is swept from -0.6 V or by forced current.
     - The native's sweep starts at -0.6 V. tests/test_tables_kit.py holds, at every corner, that W/L = 4/0.5
       carries more than 10 uA at VGS = 0 and that every length and VSB of the table reaches below 0.5 uA at its
       lowest VGS (doc/notes/tables.md).
   * - R10
     - With VTH fed through 10 kOhm, the tail node coupled through the pair's gate capacitance and raised VTH by
       3.7 mV (1 pe) and 14 mV (4 pe) before the output toggled.
     - medium
     - Every bench feeds VTH through 10 kOhm.
     - Every bench feeds VTH through 10 kOhm. The kickback bench reads 1.34 to 1.90 mV at the five corners
       (doc/notes/benches.md).

Second review of the plan
-------------------------

These cases came from a second reading of the plan and the specification. Each was run on the first block at
schematic level (first-block notes, extra cases a to d), and the three that held are kept here. Their own rows
come with the benches that measure them, and until then the rule stands in the description of the open row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - R11
     - Hysteresis is judged without mismatch. The latch devices set each trip point on their own, so their
       mismatch spreads the hysteresis about twice as much as the offset. On the first block the 40 tt samples
       gave 8.7 mV mean and 3.6 mV sigma, so mean +/- 3 sigma spans -2.0 to 19.4 mV while the row passes at every
       corner.
     - high
     - An own row holds ramp.hyst_mv to 3 to 12 mV on mean +/- 3 sigma of the 40 samples, and the sizer's
       hysteresis model carries the latch spread.
     - The own row hysteresis_mismatch of signoff/trig.toml, on the extracted netlist of the trig block: 3.32 mV
       at mean - 3 sigma, met (doc/notes/benches.md).
   * - R12
     - Delay is judged without mismatch. A channel whose offset and half hysteresis approach the 20 mV overdrive
       trips late or not at all. On the first block 5 of the 40 tt samples never toggled and the other 34 all
       took more than 6 ns.
     - high
     - An own row runs the delay bench on the 40 samples at tt, holds 6 ns on each and fails a missing edge. The
       sizer's delay model includes the offset spread.
     - The own row delay_od20_mismatch of signoff/trig.toml. On the trig block 73 of the 80 delays exceed 6 ns,
       at most 9.41 ns, with no missing edge. Open in trig:spec:delay_od20_mismatch.
   * - R13
     - The crossings ran only the supply bench, which passes more easily when the tail is starved, and they left
       out ss at 85 C with 1.14 V and the temperature ends of sf and fs. On the first block at 1.14 V the window
       closed at 0.328 V (sf, -40 C) with the tail starved, and the hysteresis fell to 0.1 mV (fs, 85 C).
     - high
     - Delay, ramp and supply run at every crossing, and ss at 85 C with 1.14 V, and sf and fs at -40 C and 85 C
       with 1.14 V, join the crossings.
     - The 1.14 V runs of the first-block notes show both misses. The crossing runs stay open as chrel:crossings,
       whose description carries the added crossings.

The fourth case predicted a crowbar current in the first inverter when VIN rests on the baseline instead of far
from VTH. It did not happen on the first block: C rests at 0.32 V (sf) to 0.55 V (fs), and the inverter carries
33 nA at most, 0.24 uA at the fs, 85 C, 1.14 V crossing. The supply runs use the case's definition all the same
(VTH 20 mV above the baseline, VIN at the baseline for OUT low and at VTH + 20 mV for OUT high), and the open row
trig:spec:supply_current carries it for the supply bench.

Review of the proposed decision circuit
---------------------------------------

The first block misses the delay and offset rows by a wide margin, and doc/notes/decision_circuits.md proposes a
change of the decision circuit, hc-final. It keeps the ct3 preamplifier but puts the pair's bulk on VDD, adds
current sources beside the diode loads, replaces the latch by a single-ended mirror stage at C with a hysteresis
current steered by OUT and E, clamps C and gives the first inverter a current-source load. At schematic level it
meets every binding row at the five corners with thin margins. The change is not built. It went through a design
review before any of it enters the tool, which hunted failures in ordinary operation, in limits and mode changes,
and in the budgets.

Every run below is a transistor-level ngspice run of the hc-final schematic, without layout parasitics, made with
``python benches/review/drive.py hc-final MEASURE ...`` (written ``drive`` below) or
``python benches/explore/run.py``. The driver adds the line, range and power-up benches, gate-source shifts and
ideal wiring capacitors to a copy of the block.
Both runners left the repository with commit e04caa8, and hc-final is no design file, so these runs rerun only from
a checkout of commit 08992b5, where the ramp of H7 was repeated and read the same 0.12 to 0.31 mV.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - H1
     - Delay under mismatch fails before any wiring. Over the 40 tt samples the 1 pe delay has a mean of 4.98 ns
       and a maximum of 7.27 ns, with 6 samples over 6 ns (2 pe: 4 over). The delay follows the rising trip
       point, 0.19 to 0.28 ns per mV on the drawn block (the plan's review of the decision core, D3), so a 3 sigma
       offset of 11 mV costs 2 to 3 ns.
     - high
     - Leave room for the trip-point spread in the nominal delay, or shrink the offset. The delay model carries
       the offset spread (R12).
     - ``drive delay --corners tt --samples 40 --tag mc_delay``. The own row delay_od20_mismatch with the delay
       bench.
   * - H2
     - The schematic margin does not survive wiring. With the first block's extracted 9.0 fF on C and 8.3 fF on D added, the
       delay reads 5.98 ns at tt, 6.66 ns at ss and 6.45 ns at sf, and 6.93 ns at ss with 5 fF more on A and B and
       3 fF on E.
     - high
     - Carry about 9 fF of wiring on each decision node in the sizing and keep 1 ns of schematic margin at ss and
       sf, or draw and extract before adopting.
     - ``drive delay --corners tt,ss,sf --cap C=9 --cap D=8.3 --tag wire_cd`` and the same with
       ``--cap A=5 --cap B=5 --cap E=3``. The delay row on the extracted netlist.
   * - H3
     - The 2 pe pulse starves the B branch at -40 C. VIN rests 60 mV below VTH, B falls to 0.23 V and D to VDD,
       and the 2 pe delay reads 14.5 ns at ss and 15.3 ns at sf with 1.14 V, and 10.7 ns at ss, 9.2 ns at sf and
       6.6 ns at tt with 1.2 V.
     - high
     - Set the diode share at the coldest, highest-threshold case, or use a sink that follows the branch current,
       or keep a small current in the B side.
     - ``drive delay --corners ss,ff,sf,fs,tt --temp -40 --pulses 2 --tag cold_2pe`` and the 1.14 V runs. The
       crossing runs with both pulses (chrel:crossings).
   * - H4
     - The supply reads 42.0 uA at ff, 85 C and 1.14 V, and 42.3 uA (fs) and 43.3 uA (ff) at 85 C and 1.26 V.
       The mirrors at ratio 2 carry about 20 uA, and their share grows at hot and fast corners.
     - high
     - Lower the mirrored or tail current, or hold the current sources' share at hot, fast corners.
     - ``drive supply --corners ff --vdd 1.14 --temp 85 --tag x_ff_85`` and the 1.26 V runs. The supply bench at
       the crossings.
   * - H5
     - The offset of 12.3 mV lies close to 15 mV for one draw. An extracted netlist lists its devices in another
       order and gets other draws (12.3 and 12.7 mV were seen). With the plan's Pelgrom sum of 4.3 mV of sigma, a
       40-sample estimate exceeds 15 mV about one time in five (calculated, not run).
     - medium
     - Size for the 11 mV aim.
     - ``drive ramp --corners tt --samples 40 --tag mc_ramp``. The offset row on the extracted netlist.
   * - H6
     - With the pair's bulk on VDD, the floorplan leaves no well space between p-groups on the same rail, so the
       pair's well would merge with the bias well and stay tapped without its own ring. no_guard_ring would then
       pass LVS (reasoned from the floorplan code, not run).
     - medium
     - Keep the pair in a well that only its own ring taps, or move the fault to a ring that is the only tap of
       its well.
     - A layout test that the pair's well is a shape of its own, and the fault in ``signoff run``.
   * - H7
     - no_cross_pair has no target, because hc-final has no cross-coupled pair. Removing the hysteresis current
       (M6, M12, M13) gives 0.12 to 0.31 mV with one clean crossing each way.
     - medium
     - Redefine the fault as the removal of M6, M12 and M13, expected 0.1 to 0.3 mV.
     - ``drive ramp --corners tt,ss,ff,sf,fs --set M6.drop=1 --set M12.drop=1 --set M13.drop=1 --tag no_ih``.
   * - H8
     - The area estimate starts from 776 um2, but the first block is drawn at 866.7 um2. Scaled by device count
       this gives 1354 um2 against the 1500 um2 limit, before the new matched groups and the 4 um devices.
     - medium
     - Draw hc-final before adopting it.
     - The area row on a drawn hc-final.
   * - H9
     - At a threshold 140 mV above the baseline (printed only) OUT never rises at ss, 1.14 V, -40 C, where
       VTH + 20 mV lies above the window top of 0.462 V, and takes 20.7 ns at sf, 1.14 V, -40 C. The 4 pe
       kickback reads up to 2.2 mV.
     - low
     - Print the window edge beside these figures and give the usable threshold range per corner in the
       datasheet.
     - ``drive delay --corners tt,ss,ff,sf,fs --pulses 4 --tag 4pe_od20`` and the 1.14 V run.
   * - H10
     - At power-up at sf, with VIN 10 mV below VTH, OUT rises to 0.90 V for 30 ns before it settles low.
     - low
     - State the power-up behaviour, or hold OUT low until the bias settles.
     - ``drive powerup --corners tt,ss,ff,sf,fs --vth-mv 20 --vin-mv -10 --tag powerup-10``. A power-up bench.
   * - H11
     - OUT falls 9.4 to 21.5 ns after VIN drops below VTH, because E rises on the 1 uA load of the first
       inverter. No row covers it, but it sets the dead time.
     - low
     - Measure it for the datasheet and the behavioural model, or strengthen the pull-up once OUT is high.
     - The falling edges of the delay runs above.
   * - H12
     - half_width_input gives -25 to -32 mV on hc-final, not about -65 mV. It still fails the offset row inside
       the ramp's span.
     - low
     - Update the expected value.
     - ``drive ramp --corners tt,ss,ff,sf,fs --set M1.w=5 --tag half_width``.

These cases were run and found sound: one flip each way in the range sweep at every corner with
VTH at both ends of the span, no false toggle on 60 mV supply steps at the five corners and three 1.14 V
crossings, the 5 and 30 mV overdrives, tt at 1.26 V, shifts of about 3 sigma on the clamp, the first inverter and
the steering switches (offset and hysteresis move by less than 1.5 mV), and the hysteresis over the 40 tt samples
(3.49 to 5.71 mV on mean +/- 3 sigma, which closes R11 for this circuit). Not checked: layout, extraction and
``signoff run``, mismatch at corners other than tt, the swapped passive corners (the schematic has no resistor or
capacitor), the 0.1 mV/us ramp and the 200-sample runs.

The four high findings stand against adopting hc-final as it is. The next sizing must take the cold 2 pe case,
the hot and fast supply, the trip-point spread in the delay and about 9 fF of wiring on each decision node into
its budget before the change is drawn.

A revision, hc2 (doc/notes/decision_circuits.md, section hc2), was run against these findings with 9.0 fF on C and
8.3 fF on D in every run. It answers H4 (36.0 to 37.6 uA at the hot, fast crossings) and H2 for C and D alone
(5.04 to 5.92 ns at the five corners). It does not answer H1 (7 of the 40 tt samples over 6 ns) or H3 (8.85 ns at
ss, -40 C, 2 pe), and its offset rises to 16.58 mV. Within this topology, the changes that make A, B and D fast
enough for the wiring cost offset, so H1 to H5 stay open against it.

Review of the ct3 decision circuit with a cross-coupled pair
------------------------------------------------------------

The next circuit, topology ct3 in designs/trig_next.toml (which left main when the block was drawn, so the runs
below are those of commit 07a2e88), keeps hc-final's preamplifier and gain stage and takes
its hysteresis from a cross-coupled PMOS pair between C and E (M12 and M13 on the tail H from M6). It went through
a design review before the final sizing. The reviewer got the requirements and the proposed sizing (the g2 attempt
of doc/notes/decision_circuits.md, with the wiring allowance of the design file) and worked cases at the worst
corner with transistor-level ngspice runs of the schematic, made with
``python benches/review/drive.py --design designs/trig_next.toml MEASURE ...`` (written ``drive`` below). Every
run carries the design file's wiring allowance.
drive.py and chrel.first left the repository with commit e04caa8, so these runs rerun only from a checkout of
commit 07a2e88.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - N1
     - The offset row fails. Over the 40 tt samples the mean is -5.69 mV and sigma 3.96 mV, so abs(mean) + 3 sigma
       is 17.58 mV. Without mismatch the offset is -4.80 mV, of which about -1.9 mV comes from the one-sided
       hysteresis and -2.9 mV from a rising trip taken while the clamp M21 still sources current into C (3.3 uA at
       VIN = VTH - 15 mV).
     - high
     - A sink M29 of 0.65 uA from the bleed bias centres the trips. The lvt clamp M21 is weakened to 0.42/4, and a
       standard-Vt follower M30 beside it, off at the trip, holds C at rest. Loads and mirrors go to 2.2/1.
     - ``python -m chrel.first ramp --corner tt --samples 40 --design designs/trig_next.toml``: mean -2.92 mV,
       sigma 3.91 mV, 14.64 mV. The row is met on the schematic and the 12.75 mV aim is missed
       (trig:spec:offset).
   * - N2
     - R11 fails. The hysteresis over the 40 tt samples is 3.92 +/- 0.40 mV, so mean - 3 sigma is 2.74 mV.
       Raising Ih (M6 8.5 um) passes R11 but takes the offset to 17.9 mV, because each mV of one-sided
       hysteresis adds half a mV to the mean offset.
     - high
     - Ih of 2.1 uA on an lvt pair of 0.42/0.35, which regenerates before the output stages switch, with the
       centring sink of N1 taking the half hysteresis out of the offset.
     - The run of N1: 5.62 +/- 0.33 mV, 4.63 to 6.62 mV on mean -/+ 3 sigma. Closed on the schematic.
   * - N3
     - The delay reads 6.02 ns at sf (2 pe) and 5.91 ns at ss against the 5.1 ns aim.
     - high
     - A tapered output of three stages after E, the standard-Vt clamp follower, the D branch at ratio 1 with a
       PMOS mirror of 2, an lvt second stage and a 20 uA tail.
     - ``python -m chrel.first delay --corner C --design designs/trig_next.toml`` at the five corners: 4.74 to
       5.83 ns. The row is met on the schematic with the wiring allowance, and the aim is missed at ss
       (trig:spec:delay_od20).
   * - N4
     - R12 fails. On the 40 tt samples 4 of 40 are over 6 ns on each pulse (seeds 4, 5, 29 and 33, at most
       7.24 ns), with no missing edge. The delay tracks the rising trip point (r = 0.97, 0.22 ns/mV).
     - high
     - Not fixed. Every sample within 6 ns needs about 4 ns nominal at tt with the wiring, or about 2.5 mV of
       offset sigma. The notes record three structures tried against it.
     - ``python -m chrel.first delay --corner tt --samples 40 --design designs/trig_next.toml``: 4 and 5 of 40
       over 6 ns, at most 7.00 and 7.74 ns. Open in trig:spec:delay_od20 (own row delay_od20_mismatch).
   * - N5
     - The crossings fail on delay (1 pe / 2 pe): 8.48 / 16.75 ns at ss, -40 C, 1.14 V, 7.71 / 16.08 ns at sf,
       -40 C, 1.14 V, 6.54 / 7.00 ns at fs, -40 C, 1.14 V, 6.18 / 6.57 ns at sf, 1.14 V and 6.06 / 6.45 ns at ss,
       85 C, 1.14 V. H3 stays open: the cold 2 pe pulse reads 11.69, 8.98 and 6.61 ns at ss, sf and tt at 1.2 V,
       with B at 0.280 V at rest.
     - high
     - Not fixed.
     - The crossing runs of the notes (ct3 section): no 2 pe edge at ss and sf, -40 C, 1.14 V, 7.74 ns at fs,
       -40 C, 6.62 ns at fs, 1.14 V, 6.16 ns at sf, 1.14 V and 6.42 ns at ss, 85 C, 1.14 V. The cold 2 pe pulse
       reads 14.16, 10.54 and 7.37 ns at 1.2 V, worse than the sizing under review. Open in chrel:crossings.
   * - N6
     - The supply exceeds 40 uA at hot, fast crossings: 41.56 uA at ff and 40.66 uA at fs with 85 C and 1.14 V,
       42.80 and 41.85 uA with 85 C and 1.26 V.
     - high
     - The D branch at ratio 1 saves current at the five corners (34.5 to 37.4 uA with a 20 uA tail), but not
       at the hot crossings.
     - The crossing runs: 43.32 uA (ff) and 42.01 uA (fs) at 85 C, 1.14 V, and 46.0 and 52.0 uA at 85 C, 1.26 V,
       because C rests near the first inverter's threshold there (N8). Open in chrel:crossings.
   * - N7
     - The window fails at crossings: the top edge is 0.416 V at sf, -40 C, 1.14 V and the bottom edge 0.396 V
       at fs, 85 C, 1.14 V.
     - medium
     - Not fixed. The preamplifier is unchanged.
     - ``drive window --corners sf,ss --temp -40 --vdd 1.14`` and ``--corners fs,ff --temp 85`` on trig_next:
       0.406 V at the top (sf) and 0.448 V at the bottom (fs). Open in chrel:crossings.
   * - N8
     - The clamp gives an offset that moves with the corner, and false toggles. At fs, 85 C, 1.26 V the trips are
       -9.52 and -19.26 mV (offset -14.39 mV), and the line bench with VIN 10 mV below VTH flips once at fs,
       85 C, 1.26 V and twice at 1.14 V. In the low state M14 carries 1.28 uA against the 0.5 uA of M15.
     - medium
     - In part: the weak lvt follower and the standard-Vt follower of N1.
     - ``drive line --corners fs --temp 85 --vdd 1.26 --vin-mv -10`` on trig_next: no flip at 1.26 V, two at
       1.14 V. At 85 C, 1.26 V the ramp reads -16.44 mV at fs and 2.49 mV of hysteresis at ff. No flip at the
       five corners with VIN 10 mV below or above VTH. A lower clamp (M24 2/0.15) mends part of it and costs
       0.4 ns at ss. Open in chrel:crossings.
   * - N9
     - OUT falls 26.4 to 30.9 ns after VIN drops below VTH, and 46.1 ns at fs, 85 C, 1.26 V, because E rises on
       the 0.5 uA of M15. This sets the dead time.
     - low
     - Not changed. The dead time goes into the datasheet and the behavioural model.
     - None kept. The falling edges of the five-corner delay runs on trig_next were read once with a script that
       was not kept, so their figures are left out. The dead time comes with the datasheet (chrel:views:datasheet).
   * - N10
     - The 4 pe pulse at 20 mV overdrive has no edge at sf, with B at 0.056 V at rest. It is a stretch case of
       delay_small.
     - low
     - Not fixed structurally.
     - ``drive delay --corners tt,ss,ff,sf,fs --pulses 4`` on trig_next: 10.26, 10.92, 9.96, 12.59 and 8.83 ns,
       an edge at every corner.
   * - N11
     - At power-up at sf, OUT rises to 0.92 V for 40 ns before it settles low, and sf at -40 C and 1.14 V flips
       twice.
     - low
     - Not fixed. The power-up behaviour goes into the datasheet.
     - ``drive powerup --corners tt,ss,ff,sf,fs --vth-mv 20 --vin-mv -10`` on trig_next: OUT settles low at every
       corner, with two flips at fs.
   * - N12
     - Found in the characterisation of trig_next, not by the reviewer. With VIN 100 mV below VTH the supply
       reads 39.6 to 40.9 uA, because the clamp sources the whole sink current of M8. The binding figure takes VIN
       20 mV below VTH.
     - medium
     - Not fixed. The supply bench in signoff form must state the input of the worst state. The highest binding
       threshold (VTH 60 mV above the baseline, VIN on the baseline) reads 36.1 to 39.3 uA.
     - The supply runs of trig_next (idd_farlow_ua). Later fixed by the clamp fed from A and the supply bench's
       undershoot state (D2 below).

In the failing cases, ``drive`` is ``python benches/review/drive.py ct3-g2 MEASURE ... WIRE`` with the candidate
ct3-g2 of benches/explore/circuits.py, the sizing that went to review, and WIRE the allowance of the design file
(doc/notes/decision_circuits.md, ct3 attempts). In the covering runs, ``drive ... on trig_next`` is
``python benches/review/drive.py --design designs/trig_next.toml``.

These cases held on the sizing under review and were run again on trig_next. Without M12 and M13 the hysteresis
reads 0.18 to 0.42 mV at the five corners (0.016 to 0.114 mV on trig_next), so the pair is the hysteresis element.
The half-width input reads -28.8 to -38.8 mV of offset (-26.8 to -36.4 mV), inside the ramp's span. The range
sweep flips once each way at every corner with VTH 20 and 60 mV above the baseline, and the 30 mV overdrive reads
4.91 and 5.14 ns at ss and sf (5.29 and 4.99 ns). tt at 1.26 V reads 5.02 ns (4.83 ns). The delay bench's own
kick stays at 1.33 mV or less (1.47 mV on trig_next, 2 pe at ss). The reviewer found S at 40 fF against the
first block's 62 fF worth 0.03 ns. By gate area and device count trig_next scales to about 1050 and 1680 um2 from
the first block, so its floorplan must be denser than the first block's to meet the area row.

The review left the sizing with four high findings against its binding and own rows. trig_next closes N1 to N3 on
the schematic with the wiring allowance and leaves N4 to N6 open with the figures above.

The drawn block
~~~~~~~~~~~~~~~

The block was then drawn as trig, with the matched devices split into even finger counts, the cross-coupled pair
doubled, Ih lowered to 1.0 uA and the centring sink M29 made 19 % stronger (doc/notes/trig.md). Our own runs of its
R and C extraction, with ``python -m chrel.first MEASURE --netlist build/signoff/trig/netlists/trig.spice`` on
commit 319ae3a, move the findings as follows.

- N1 and N2: over the 40 tt samples the offset reads 10.70 mV and the hysteresis 3.38 to 5.64 mV on mean -/+ 3
  sigma. Both rows stay open until the ramp bench runs in signoff.
- N3: the delay row itself now fails after extraction, at 6.09 to 7.68 ns over the five corners. The extracted
  wiring is far above the old allowance, 20.3 fF against 9 fF on C and 13.1 fF against 8.5 fF on E, and the
  schematic runs 1.09 and 0.55 ns faster at ss without the wiring of each. Open in trig:spec:delay_od20.
- N4: 36 and 37 of the 40 tt samples are over 6 ns on the 1 and 2 pe pulses, at most 9.41 ns, with no
  missing edge. Open in trig:spec:delay_od20.
- N12: the supply reads 34.49 to 39.90 uA at the five corners and up to 42.23 uA with VIN 100 mV below VTH.
- The area concern of the closing paragraph: the block is drawn at 1362.06 um2.

N5 to N11 were not run again on the drawn block.

The sign-off benches
~~~~~~~~~~~~~~~~~~~~

Since the benches were built, ``signoff run signoff/trig.toml`` judges every row on the extracted netlist of the
trig block (doc/notes/benches.md names the run).

- N1 and N2: the offset row reads 10.67 mV on mean +/- 3 sigma and the hysteresis 3.60 to 5.23 mV at the five
  corners. Both are met, and so is hysteresis_mismatch (R11).
- N3 and N4: delay_od20 reads 6.06 to 7.68 ns and delay_od20_mismatch misses on 73 of 80 delays (R12).
- N12: the supply bench takes VTH at both ends of the binding span, with VIN on the baseline for OUT low. At fs
  it reads 41.19 uA with VTH 60 mV above the baseline, against 39.90 uA at 20 mV, so the row misses there. Open in
  trig:spec:supply_current.
- N10: delay_small finds no 4 pe edge at 20 mV above VTH at ss and sf, and no 1 pe edge at 5 mV at sf, so the
  stretch row delay_od5 reads "not measured" there.
- H7 and H12: the faults run as patches on a copy. no_cross_pair (M12 and M13 removed) reads -0.02 to 0.08 mV of
  hysteresis at the five corners, and half_width_input (M1 at 5 um fingers) -46.3 mV on mean - 3 sigma of the
  offset. Each fails its row.

Review of the decision core
---------------------------

After the drawn block missed its delay rows, the plan gained a decision core and rules for the wiring, the supply
states and the pending list, and went through a review of its own (the plan's design review, "Review of the
decision core"). Its five findings were fixed in the plan, and this table follows each to the run that covers it on
the block drawn with the core (commit 573bd21, `make signoff` in a clone of it).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - D1
     - With the core's targets on C, E, D, F and G the drawn sizing still read 6.19 ns at fs on the schematic, and
       the extracted devices add at least 0.17 ns.
     - high
     - Targets for every internal net, held only if the schematic at the five corners with every net at its target
       reads 5.7 ns or less, and a faster circuit (doc/notes/trig.md, "Circuit changes for the decision core").
     - ``bash benches/explore/core_steps.sh 5`` on commit e04caa8, on the sign-off decks: 4.72, 4.95, 4.48,
       4.81 and 5.69 ns at tt, ss, ff, sf and fs. After extraction delay_od20 reads 4.42 to 5.49 ns and is met.
       C (8.69 fF), A (27.90 fF), B (24.49 fF) and the C-E coupling (0.55 fF) end over their targets
       (doc/notes/trig.md, "Wiring").
   * - D2
     - The 2 pe pulse undershoots 22 mV below the baseline, and the supply grew as VIN fell below VTH (41.73 uA at
       fs with VTH at 0.41 V and VIN at 0.33 V on the extraction).
     - high
     - The clamp on C is fed from A, and the supply bench takes VIN at the undershoot with VTH at both ends of the
       binding span.
     - The supply bench takes VIN at the undershoot and, since V1 below, sweeps VIN across the trip points.
       ``bash benches/explore/core_steps.sh 0 1`` on commit e04caa8: with VIN 100 mV below VTH the schematic reads
       40.50 to 41.67 uA with the clamp on VDD and 21.80 to 24.06 uA with it fed from A. The undershoot state reads
       21.1 to 32.2 uA after extraction. Open in trig:spec:supply_current for the state of V1.
   * - D3
     - The mismatch budget underestimated the worst sample's delay (8.53 ns predicted, 9.41 ns measured).
     - high
     - The nominal delay leaves room for the worst sample read from the shaped pulse, in the sizer's delay model.
     - The delay model comes with chrel size. delay_od20_mismatch on the extraction: 11 of 80 delays over 6 ns,
       at most 8.27 ns, against 73 of 80 and 9.41 ns before. Open in trig:spec:delay_od20_mismatch.
   * - D4
     - The offset sigma of the devices other than the pair (2.58 mV) leaves no room for a 2.5 mV budget without
       growing the pair and the mirrors, which costs delay and area.
     - high
     - The offset against delay trade goes to the sizer.
     - The offset model comes with chrel size. The extracted sigma rose from 3.48 to 5.05 mV with the new
       floorplan's draw, and the offset row now misses at -18.23 mV. Open in trig:spec:offset.
   * - D5
     - A * in the check field of the project's pending list matches nothing, so trig*:* covered nothing.
     - medium
     - The project's list holds no wildcard row, and each unmet item has its own row.
     - Commit 2319a66 removed the row. ``signoff lock`` passes, and the spec step of every CI run reads the list.


Review of the clamp fed from A and the speed changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the core was drawn, one reviewer with no part in the plan got the requirements and the proposed changes
(the clamp fed from A, the speed steps, the core floorplan's targets and the bench changes) and worked cases on the
schematic of commit 1c65823 with ``python3 benches/explore/run.py`` (``RUN``) and ``python3
benches/review/drive.py`` (``DRV``), with ``--design`` a copy of that commit's design file, the wiring ``W`` =
``--cap C=8 --cap E=6 --cap D=6 --cap F=5 --cap G=5 --cap A=12 --cap B=12 --cap VCL=5`` and the changes ``V1`` =
``--set M14.w=4 --set M17.w=6 --set M15.w=1 --set M6.w=2.2``, which designs/trig.toml now holds. ``DRV --shift
M1=X`` moves VIN by X mV at DC.
RUN and DRV left the repository with commit e04caa8, so these cases rerun only from a checkout of commit 1c65823,
where the window run of V4 was repeated and read the same 0.276 V.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - V1
     - The supply exceeds 40 uA in the low state just below the rising trip: 42.07 uA at tt with VIN 0.6 mV above
       VTH (``DRV W V1 supply --corners tt --shift M1=20.6``) and 43.31 uA at fs. E has begun to fall there, so
       the second inverter (M16 and M17) conducts. The sizing before the changes reads 43.67 uA at fs, so the
       case is older than the plan. No bench took that state.
     - high
     - The supply bench sweeps VIN up and down across the trip points at both ends of the VTH span. Three
       attempts on the second inverter (doc/notes/trig.md) met the supply only with a standard-Vt M17, which cost
       1.1 ns at fs.
     - ``tests/test_decks.py`` (the stand-in bump below VTH). The extracted block reads 42.27 uA at ff. Open in
       trig:spec:supply_current.
   * - V2
     - The supply exceeds 40 uA at ff and 85 C: 40.36 and 40.87 uA at 1.14 V (``RUN W V1 delay,supply,ramp
       --corners ff --temp 85 --vdd 1.14``) and 41.48 uA at 1.2 V.
     - high
     - Not fixed. The branch currents at the trip set it, which is the sizer's current model.
     - The crossings, open in chrel:crossings.
   * - V3
     - The line bench toggles OUT 4 times at ff, 85 C and 1.14 V with VIN 10 mV below VTH (``DRV W V1 line
       --vth-mv 60 --vin-mv -10 --corners ff --temp 85 --vdd 1.14``). E rests at 1.006 V, and a falling supply step
       lifts C enough to pull it through. The sizing before the changes toggles too.
     - high
     - Not fixed. E needs more margin above its trip at hot ff.
     - The crossings, open in chrel:crossings.
   * - V4
     - At ss, -40 C and 1.14 V the delay reads 7.57 ns (1 pe) and 13.40 ns (2 pe), because the tail is starved
       below the baseline (``RUN W V1 window --corners ss --temp -40 --vdd 1.14``: 0.276 V).
     - high
     - Not fixed. The window at the crossings is the sizer's.
     - The crossings, open in chrel:crossings.
   * - V5
     - delay_od20_mismatch already fails on the schematic: 4 and 1 of 40 over 6 ns, at most 6.43 ns.
     - high
     - The offset against delay trade (D3, D4).
     - Open in trig:spec:delay_od20_mismatch.
   * - V6
     - V1 reads 16.07 mV of offset on the schematic (mean -3.58, sigma 4.16 mV), and the variant with M14 at 3 um
       14.59 mV but 5.81 ns at fs.
     - high
     - None found within the sizing. The extraction reads -18.23 mV.
     - Open in trig:spec:offset.
   * - V7
     - The 5.7 ns check first ran with A and B at 12 fF and VCL at 5 fF, below the targets, and without the
       coupling. With the targets it reads 5.69 ns at fs, and with 1 fF more on C, E, F and G for the coupling
       5.80 ns.
     - medium
     - The check runs at the targets (D1 above). The coupling is left out of it, and the extracted delay is met.
     - ``bash benches/explore/core_steps.sh 5`` on commit e04caa8: 5.69 ns at fs; delay_od20 in signoff.
   * - V8
     - With M14 at 3 um the hysteresis reads 2.49 mV at ff, 85 C and 1.14 V, and 2.98 mV on mean - 3 sigma at ff.
     - medium
     - M14 stays at 4 um. V1 reads 4.04 mV and 3.57 mV there.
     - ``RUN W V1 ramp --corners ff --samples 40``.
   * - V9
     - The bench's rest with VTH 50 mV above VIN can hide a block that is bistable at its real rest. An ss
       mismatch sample (seed 27) has trips at -13.7 and -23.3 mV, so with VTH 20 mV above the baseline OUT stays
       high after a pulse until the undershoot, and the delay deck still reports a delay.
     - medium
     - Not fixed. A rest check from both initial states at the real rest is needed in the pulse benches.
     - None yet. The offset over ss samples is no row.
   * - V10
     - The kickback rises with the clamp fed from A: 1.54 mV at fs against 1.10 mV.
     - low
     - None. After extraction the stretch row misses at ss (2.23 mV) and fs (2.03 mV).
     - The kickback bench.
   * - V11
     - OUT pulses high once at power-up with VIN below VTH at fs.
     - low
     - Goes into the datasheet.
     - ``DRV W V1 powerup --corners fs --vth-mv 20 --vin-mv -20``.

These cases held: the clamp fed from A leaves the offset where it was (mean -3.58 against -3.29 mV, sigma 4.16
against 4.14 mV), and a shift of 30 mV on either clamp device moves it by 1.5 mV at most. The range bench flips
once each way at the five corners and five crossings, the line bench holds in 36 of its 40 cases, the power-up ends
in the right state in every case run, and the hysteresis over the 40 tt samples reads 4.47 mV on mean - 3 sigma.
