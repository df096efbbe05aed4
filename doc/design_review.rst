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
     - The 0.5 mV/us ramp of the first-block notes. The trip-point cross-check against a 0.1 mV/us ramp and DC
       sweeps, and the half_width_input fault, come with the benches.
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
     - The delay and delay_small benches.
   * - R7
     - The further sizings have configurations of their own names, and a locked list with rows for trig alone
       would refuse their pending rows.
     - medium
     - The locked list holds the row trig*:*.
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
     - The table test at negative VGS, with chrel tables.
   * - R10
     - With VTH fed through 10 kOhm, the tail node coupled through the pair's gate capacitance and raised VTH by
       3.7 mV (1 pe) and 14 mV (4 pe) before the output toggled.
     - medium
     - Every bench feeds VTH through 10 kOhm.
     - The first-block delay runs feed VTH through 10 kOhm. The kickback bench comes with the benches.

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
     - The 40-sample ramp of the first-block notes shows the miss. The own row hysteresis_mismatch comes with the
       ramp bench and is named in the open row trig:spec:hysteresis.
   * - R12
     - Delay is judged without mismatch. A channel whose offset and half hysteresis approach the 20 mV overdrive
       trips late or not at all. On the first block 5 of the 40 tt samples never toggled and the other 34 all
       took more than 6 ns.
     - high
     - An own row runs the delay bench on the 40 samples at tt, holds 6 ns on each and fails a missing edge. The
       sizer's delay model includes the offset spread.
     - The 40-sample delay run of the first-block notes shows the miss. The own row delay_od20_mismatch comes with
       the delay bench and is named in the open row trig:spec:delay_od20.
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
