# Design failures

Each entry is a failure met while designing, with its cause and the fix. The figures come from
schematic simulations in ngspice with the kit's models, made in scratch benches of single blocks
while designing (not kept in the repository), unless an entry names a committed bench or script.

## String sag from sink gate leakage
The kit's PSP model gives a 32 um x 4 um sink main device about 0.17 nA of gate current at
0.46 V and 27 C, and 1.2 nA at ff and 105 C. That current flows from the taps through the
string, so with 200 kOhm segments (125 kOhm at res bcs) the middle taps sag about 1.5 mV at
ff_1v32_105, which is near 1% on the middle lanes. The budget of the architecture allowed
0.1 mV. The segment was cut to 100 kOhm (two 50 kOhm units), which halves the sag. Ripple
filtering of the ladder drops by about two, which the ripple budget still covers. The string
budget in the architecture (9 x 200 kOhm) is wrong for this kit.

## Reference stack and lane mains below vdss at ff
The first reference stack was diode-connected straight from DA to GA, so its cascode had to fit
between GA and the main's drain. At ff_1v32_105 GA is 0.435 V, less than the main's VDS plus the
cascode's vdss, and the function bench read the reference cascode 31 mV and the reference main
14 mV below PSP's vdss. The VCAS branch held every main drain at a fixed 0.29 to 0.31 V while
the main's own vdss rose to 0.31 V hot, so every lane main sat 3 mV below vdss there too, and the
reference main's drain sat 10.6 mV below the lanes'. We first took this as a limit of the kit,
scanned main sizes (scripts/headroom_scan.py, at most +22 mV of the 80 mV needed) and let the
lane rows with VCAS moved 30 mV either way stand in for the budget. Every lane row held, but
equal VDS in the reference and the lanes, which the technique rests on, did not, and no row
showed it.

The cause was the diode connection, not the kit. Each reference is now diode-connected through
a level shift (kurib_shift: 100 squares of rppd at a 5 uA copy, sunk at GA and given back at DA,
with 2 pF across it), which lifts DA 0.12 to 0.15 V above GA. VCAS now tracks the main's vdss
(next entry). The headroom bench finds every main 41 to 49 mV and the reference cascode at least
37.5 mV above vdss at the three corners and the hot crossings, and the reference main's VDS within
2.1 mV of the lanes' (schematic runs of the headroom bench; the extracted figures are in the
datasheet).

## Kit wire resistor refused inside a listed cell
The sign-off netlist reader takes cparasitic as the kit's wire load, but stops at Rparasitic
inside a listed cell ("the schematic of kurib_core has no .subckt Rparasitic"). The first cut
wrote every wire and rail resistance as a plain R element with Rparasitic's TC1. Once the core
was drawn its rail resistors went away (extraction is capacitance only), and the top level,
which is not a listed cell, now uses Rparasitic itself.

## gm/ID sweep stalled on tight tolerances
The first gm/ID sweep used reltol = 1e-6 and abstol = 1e-15, and the PMOS DC sweep at
L = 1 um and 8 um took 20 to 30 s instead of 0.2 s. reltol = 1e-5 and abstol = 1e-14 give
the same curves well within the table's resolution.

## Buffer: split-length load passed the supply to the output
The first buffer returned Cc to the middle of a split-length PMOS load. That node is tied to VDD
through the load's triode half, so VDD reached OUT at about f/fu: 0.094 V/V at 1 MHz at tt with
4 pF, and 0.048 V/V only at 2 pF, where the phase margin fell to 13 degrees. Cc now returns to
the middle of the split INP-side input device, a node referred to VSS.

## Buffer: equal halves of the split input device
With the lower and upper halves of each input device alike, the phase margin ranged from
-26 to 29 degrees with at most 3 dB of gain margin. The cascode half carried the pair's current
at the pair's gm, so the loop gain flattened near 0 dB above the Cc zero, under a high-Q pole
pair. The lower half is now long (gm/ID 14, W 30 um, L 5 um) and the upper half short and wide
(gm/ID 28, W 60 um, L 1 um), with Cc at 5.4 pF and a PMOS gate capacitor on the first-stage
output.

## Buffer: tail out of saturation at low GA
With the lower input halves at W 20 um and L 7 um, the tail's VDS fell to 0.09 to 0.10 V and
the offset reached -0.36 mV at ff, 1.08 V and 105 C. W 30 um and L 5 um lifted the tail to
0.14 V there. That fix did not last: the gain-margin rework (below) moved the lower halves to
W 15 um L 10 um, nearer strong inversion, and with them the tail fell back 58 to 96 mV below
vdss at every corner, carrying 15.4 of its 20 uA. The systematic offset still read zero, because
the drive had been sized against that triode current (it matched the load at 7.7 uA, not 10),
and no row looked at the tail. The headroom row now does. The split input device is gone: the
input pair runs in weak inversion (W 26 um L 6 um, gm/ID 18 at tt), which keeps its VGS at
0.20 V at the lowest GA, so the tail stays at least 44 mV above vdss at every corner and hot
crossing, and separate NMOS cascodes take the place of the upper halves.

## Buffer: cascode gate of the new input stage
Three first cuts of the cascoded input stage missed the gain margin (schematic, stability bench):
- With the cascode gate a diode step above the tail node, the gate followed INN and the gain
  margin fell from 8.0 dB (gate held by an ideal capacitor) to 3.9 dB. The gate is now a step
  above a copy of the tail voltage taken from INP by a follower, with 3.6 pF of decoupling.
- With a diode alone setting that step, the step grew 0.12 V from cold to hot and left the
  cascodes 102 mV below vdss at ss, 1.08 V, 105 C. Part of the step is now 1.2 uA through
  77 kOhm of rppd, which hardly drifts.
- With the input devices and the cascodes at equal currents, gm(input) / gm(cascode) was about
  -4 dB, because a low-VGS input pair has a high gm/ID, and the gain margin was 3.6 dB. Boost
  sinks of 6.5 uA into each cascode source bring the flat part of the loop gain to about -11 dB.
A copy drawn as one wide finger also carried 56% more than its share of the bias (a 17.6 um
finger gave 12.5 uA for 8 uA), so every copy is now built from the bias diode's own 2.75 um
finger.

## Buffer: offset sigma of the cascoded input stage
The boost sinks and the mirror load carry more current than the input devices, so their
threshold mismatch reaches the input multiplied. With boost sinks of W 13.75 um L 4 um and a
load of W 36 um L 1.5 um, the buffer's offset sigma rose from 0.99 mV to 1.19 mV (30 seeds at tt,
schematic: about 0.83 mV from the load, 0.84 mV from the boost sinks and 0.44 mV from the input
pair), and the worst lane sigma from 0.85% to 1.03% (30 seeds at tt, extracted core), within the
specification's 1.5% but above the design's aim of 0.7%. Boost sinks at 11.6 uA had taken the
worst lane to 1.43%. These attempts followed (offset sigma from 60 seeds at tt in a scratch
bench, margins from the stability bench):
- Boost sinks as 59 kOhm rppd resistors: 1.17 mV, and the systematic offset rose to +0.41 mV at
  ff_1v32_105, because the boost current then follows the cascode source voltage.
- Boost sinks at W 41.25 um L 12 um: 1.04 mV, with +0.15 to +0.23 mV of systematic offset.
- Boost sinks at W 41.25 um L 16 um alone: 0.94 mV and 0.83% worst lane. Their drains sit at
  least 0.24 V above vdss, so the length costs no headroom.
- The same with the load and the drive at L 2.25 um and 2.25 times the area: 0.71 mV and 0.68%,
  but 55.4 degrees of phase margin at ss devices with bcs passives.
- The damping capacitor on stage1 cut from W 45 um to 27, 20 and 10 um gave that crossing 57.5,
  59.2 and 62.4 degrees, with the gain margin almost unchanged.
The last is the design: 0.71 mV of offset sigma, a worst lane of 0.646% in the mismatch bench
(30 seeds at tt, extracted core) and at least 62.4 degrees at every corner and crossing run.

## Buffer: systematic offset from the second-stage sink
The second-stage sink copied 4.17 times the bias current instead of 4, because its VDS (0.46 V)
is above the diode's (0.33 V), which gave -0.09 to -0.15 mV of offset. The PMOS drive device
is 8% wider than four load units to balance it.

## Buffer: phase margin at ss devices with cap bcs
With Cc at 5.4 pF the buffers kept 67 degrees at the three locked corners, but the crossing of
ss devices with bcs passives (make crossings) read 60.04 degrees. Cc is a cap_cmim, so at cap
bcs it is 10% smaller and the unity-gain frequency rises to 6.7 MHz. Cc is now 6.1 pF (64 um
square), which keeps at least 64.7 degrees at that crossing and 3.2 MHz at ff with wcs passives,
the slowest case.

## Bias: IRA ripple through the PMOS cascode bias
The first PMOS cascode bias (VCP) moved 40 mV per volt of VDD because its sink and feed changed
current with their drain voltage, and the feed's drain junction coupled VDD onto the sink gate.
IRA moved 5 uA/V at 1 MHz. A self-cascoded sink at 20 uA with an RC filter on its gate, and a
45 mV source-drain margin on the mirror mains, bring IRA to about 2.2 uA/V.

## Bias: host capacitance on IREF
The host's 0.5 pF on IREF alone made every 1:1 copy move about 3.1 uA/V at 1 MHz, because the
pin lags VDD. The copy gates are fed from IREF through a 100 kOhm rhigh filter and decoupled to
VDD.

## Bias: gate leakage across the gate filter
A 200 kOhm gate filter with a PMOS gate-capacitor decap dropped 2 to 7 nA of gate leakage, a
copy error of 0.5% at tt and 0.8% at ff. The filter is 100 kOhm and the decap smaller, so the
drop is under 0.24 mV and the copy error 0.13%.

## Bias: enable overshoot
At EN rising the input cascode had no VCP yet, so the host pulled IREF and, through the
filter, every mirror gate near VSS. The copies overshot to 780 uA and recovered slowly. The
VCP feed now takes its gate from IREF ahead of the filter, and the rise is monotonic (IRA within
1% in 10.8 us at ss_1v08_m40).

## Bias: leaky reference clamps
A W 1 um, L 2 um clamp on IRA leaked 10.7 nA at ff and 105 C, where its threshold is near
0.1 V. Two stacked short devices leak 0.22 nA.

## Bias: VCAS replica that did not track
A VCAS branch with a triode-only main replica set the main devices' drain between 0.25 and
0.40 V over the corners, because mobility dominates its drift. A main-length diode in parallel
with a main-length triode device held it at 0.29 to 0.31 V instead, but a fixed drain voltage was
the wrong target: the main's vdss runs from 0.21 V at ss_1v08_m40 to 0.32 V hot, so the mains
had 80 mV of margin cold and none at ff_1v32_105. The branch is now a short diode at eight times
the core cascode's density standing on a main-length device held in triode by VCAS. The mains
then sit at the triode device's VDS plus the diode's extra VGS, both of which grow with the
mains' vdss, and they stay 41 to 49 mV above it over the corners and the hot crossings.

## Bias: input cascode headroom at ff
With the mirror mains at W 240 um and the cascodes at W 240 um L 0.5 um, the input cascode kept
only 11 mV above vdss at ff_1v32_105 and 14 mV at ff, 1.08 V and 105 C. It has only VSG(main)
less VSD(main) to work with, 0.20 V there, which cannot hold both devices 30 mV above vdss. A
denser main (W 200 um, 10 um fingers of 5 uA), sparser cascodes (W 480 um) and a retuned VCP
give 32.5 and 33.9 mV. Cascodes twice as wide again gave 5 to 6 mV more at ff but tilted the VCP
branch so that the mains came out 11 mV lower at ss_1v08_m40, so they were not kept. The PMOS
mirror is the tightest part of the circuit: its mains sit 30.9 to 37.7 mV above vdss.

## Bias: finger width of the VCP triode device
The VCP branch was sized in a scan with its triode device as one 24 um finger. Written as two
12 um fingers, the mirror mains fell to 20 to 23 mV above vdss in the whole circuit, because the
kit's model depends on the finger width and not only on W and L. The triode device now uses the
mirror's own 10 um fingers (W 30 um, three fingers), scanned again in that form.

## Level shift: a narrower window than planned
At a constant current rppd gives 1.22 times more shift at ss, 1.08 V, 105 C (res wcs) than at
ff_1v32_105 (res bcs). The reference cascode needs at least about 0.116 V of shift at ff, and
at ss, 1.08 V, 105 C the PMOS copy feeding DA loses its 30 mV beyond about 0.155 V, so the real
window is 0.12 to 0.155 V rather than the planned 0.11 to 0.21 V. The shift is sized for 0.12 V at
ff and 0.146 V at ss, 1.08 V, 105 C.

## Level shift: reference loop without its capacitor
The shift resistor and the stack's gate capacitance put a pole inside the reference's own loop.
Without a capacitor across the shift the loop kept only 22.6, 18.7 and 27.1 degrees of phase
margin at tt, ss_1v08_m40 and ff_1v32_105 (scratch AC runs, loop broken in the wire from the
shift to the core's gate pin). 2 pF of cap_cmim from DA to GA gives 73.8 to 74.6 degrees.

## Stability bench with the supply's AC on
The host fixture gives the supply 1 V of AC for the ripple bench, and the first stability bench
left it on during both injections. Each record then held the supply's path to the probe as well
as the loop, and the gain margin read 0.6 to 0.7 dB and the phase margin 1.3 to 1.5 degrees
low, by an amount that moves with the buffer's supply rejection. The bench now zeroes the
supply's AC before the first injection, and a pytest case reads the bench's deck and finds
exactly one AC source on during each analysis.

## Core cascode at L 2 um with the old VCAS
With the cascode grown to W 160 um L 2 um but VCAS still from the fixed-drain branch, core_gradient
rose from 0.142% to 0.240% at ff_1v32_105 (schematic and extracted alike), and the end lanes read
high. The wider cascode needs less VGS, so the old VCAS left the lane mains at 0.37 V while the
diode-connected reference cascodes sat 88 mV below vdss, and the references' main VDS fell 17.5 mV
below the lanes'. The level shift and the tracking VCAS brought the worst lane back to 0.11% at
ff_1v32_105 in the whole circuit.

## Model: a false operating point far from the fit
With one buffer design the model bench read every model lane at 2.35e19 uA at ss_1v08_m40, while
the transistor lanes were right, and a run of the same deck with only supply_current changed
passed or failed by turns (386 to 410 uA failed, 384 and 450 uA passed). ngspice had accepted a
point with VDD at -9995 V and IREF at -10 kV, where the IREF pin's exponential law gave about
1e24 A, so KCL errors of kiloamperes fell inside the relative tolerance, and the lane law sat on
its exp(40) clamp. Both laws now follow exp(x) up to x = 3 and its tangent beyond (softexp in
model/kurib.va), which leaves the fitted region unchanged and the same deck converges at every
supply current tried.

## Antenna deck threads
The kit's antenna deck takes its thread count from --density_thr, not from --mp, and logged
"KLayout will use 8 thread(s)" with --mp=1. scripts/antenna.py passes --density_thr=1 as well,
so the deck runs on one thread.

## Buffer: gain margin of 7.6 dB
The first buffer kept 71 degrees of phase margin but only 7.6 to 7.9 dB of gain margin at the
three corners (stability bench, schematic). Above the Cc zero (gm of the cascode half over Cc,
about 7 MHz) the loop gain flattens near gm(lower input half) / gm(cascode half), which was
-6 dB, and the pole pair of the second-stage loop through Cc then turns the phase through
-180 degrees at 20 to 27 MHz while |T| is still about -8 dB. Four attempts were recorded, each
run with the stability bench at tt on the whole circuit:
- Cc from 6.1 to 8.7 pF lowered the unity-gain frequency to 2.8 MHz and left 7.8 dB, because the
  zero and the flat part move with it.
- 5.4 pF from the tail to VSS gave 9.2 dB, and a series RC snubber on stage1 (1 to 2.4 pF,
  7 to 27 kOhm) at most 8.4 dB.
- Lower halves of W 15 um and L 10 um (same area, gm/ID near 10) with Cc at 3.75 pF gave
  10.3 to 10.8 dB, but only 2.8 MHz at ff_1v32_105.
- With the mirror load and the drive at L 1 um as well (load W 12 um), Cc at 2.9 pF and the
  stage1 damping capacitor at 60 um, the buffers kept 11.0 dB, but the smaller load raised the
  worst lane sigma from 0.58% to 0.92% (30 seeds at tt, schematic core).

The load that went in is W 6 um and L 1.5 um, nearer strong inversion. Its mirror pole is about
as high as the 12 um2 load's, while its share of the offset is smaller, because the pole goes
with gm/(W L) and the offset with gm/sqrt(W L). With the drive at L 1.5 um and the damping
capacitor at 30 um, the stability bench on the schematic core read 11.2 to 11.6 dB and 66.9 to
68.3 degrees at the three corners, 11.3 dB and 62.5 degrees at ss devices with bcs passives,
and 3.0 MHz at ff devices with wcs passives. The worst lane sigma was 0.78%, inside the 1.1%
design bound but above the first cut's 0.58%. The drive width was reset by simulation for zero
systematic offset (within 20 uV at the three corners).

## Layout: kit cells read back under one name
The layout script makes each device as a kit PCell in the klayout module and reads the written
GDS into gdstk. The writer gave both nmos variants (main and cascode) the same cell name, so the
read-back held one device twice and LVS failed. Each PCell is now copied into a static cell with
its own name (kurib_core_main, kurib_core_cascode, ...) before the GDS is written.

## Output range stated as 0.4 V to VDD
The README gave the outputs a range of 0.4 V to VDD, but the specification's compliance row only
covers 0.6 V down to 0.4 V at ss_1v08_m40. Sweeping every output from 0.2 V to VDD (output bench,
`make plots`, extracted core) showed that at ff_1v32_105 the lanes' output resistance at 0.6 V was
only 0.41 MOhm, against 0.80 to 0.87 MOhm at the other corners, because the cascode's gm ro falls
at 105 C and the mains sat at their vdss. A lane then rose 1.04% from 0.6 V to 1.32 V and left the
1% band at 1.273 V, and hot a lane lost 0.85 to 0.88% at 0.4 V. No row was missed, so the range
was first restated as 0.4 V to 1.27 V. The cascode is now W 160 um L 2 um and the mains sit about
43 mV above vdss, which gives at least 1.09 MOhm at every corner and hot crossing, so the band
reaches VDD everywhere. Rows now hold the output resistance (at least 1 MOhm) and the floor (at
most 0.45 V, and 0.35 V at -40 C).

## Buffer: drive fingers off the layout grid
The drive is W 148.5 um in 16 fingers, so each finger is 9.28125 um wide, which is not on the
kit's 5 nm grid. The pmos PCell draws such fingers 9.28 um wide without a warning, 148.48 um in
all. The drive is drawn as three four-finger units of W 37.12 um and one of W 37.14 um, which
add up to 148.5 um. The wider unit needs its own Activ: on a strip shared with the others its
contacts merged into bars (CntB.a1, CntB.b) and left a 5 nm step in the poly (Gat.d).

## Bias: the mirror's middle nodes split over its columns
The mirror row is drawn as one column per main finger, with that finger's two-finger cascode
unit above it, so a main's drain meets its cascode's source inside the column. The node between
them (drain_ra and the like) then came out as twenty separate nets per device, and netgen's LVS
failed against the schematic, where each device has one. A Metal3 line over the cascodes now
joins each device's columns.

## Macro: reference feeds at twice the resistance the schematic assumed
The first route table drew every top-level wire 1 um wide on Metal3 and Metal4 with the kit's
2 x 2 via stacks. scripts/wire_loads.py, computing from the drawn routes, gave 83 Ohm for IRA and 112 Ohm for IRB, against the
44 Ohm that the estimated loads had assumed, of which the via stacks alone were 11 Ohm. At 100 uA
that is 8 to 11 mV off the PMOS copies' headroom, which had 30.9 mV of margin against 30 mV at
ss_1v08_m40. The reference feeds and the buffers' supply now run 3 um wide with 4 x 4 via stacks
at their bends, and each reference feed is kept nearest the bias, which gives 34 and 42 Ohm. The
headroom row reads 30.88 mV at ss_1v08_m40 again (sign-off run, extracted leaves with the
measured loads).

## Macro: the shift feed crossed the sink mirror
The shift's ISINK pad sits just above its sink mirror row, and the first route reached it from
below, across the row. tests/test_macro_layout.py, which checks every current-carrying route
against the boxes of the leaves' matched groups, failed on it for both shifts. The feed now runs
round the shift's far side and reaches the pad from the side, 1.2 um above the row.

## Macro: leaves' spare cells as extra top cells
The macro first copied every cell of each leaf's GDS, including kit PCells that the leaf made but
never placed, and via cells of its own that no route used. KLayout then found several top cells
and the picture script stopped. The macro now writes only the top cell and the cells below it.

## Bias: the middle copies loaded the mirror's gate with the mode off
The middle generator's copies (IRM, IBM, IDM, ISM) were first drawn with their mains on PG, like
the other copies, and only their cascodes switched off. With MID low each off main still draws
gate current, about twice its running figure because its drain sits at VDD, and that current
flows through the 100 kOhm gate filter: 2.3 nA for the 1:1 main at ff_1v32_105. That pulled
every copy 0.17% low there in the two-point mode, the specification's circuit, and took the copy
error to 0.329%, over its 0.3% row (bias_copy bench on the bias's schematic alone at ff_1v32_105,
with the middle mains put back on PG, against 0.159% as drawn). The mains now take
their gate from PGM, an NMOS pass device from PG that opens with MIDEN low, and a long narrow
PMOS holds PGM at VDD. With MID low the copy error at ff_1v32_105 is 0.140%, as it was before the
mode (sign-off run of signoff/kurib_bias.toml, extracted bias).

## Headroom bench: the middle copies judged while off
Once the middle mains moved to PGM, the headroom bench no longer found them among the devices to
leave out with MID low. It then judged them at their off operating point, and the headroom row
failed at -45.5 mV in the two-point mode. The bench now leaves out, with MID low, the cascodes on
VCPM and the mains under them whether their gate is PG or PGM (kurib/headroom.py, with cases in
tests/test_headroom_middle.py).

## Rule script: no upper metal in the switch
The rule script reports an error for a rule whose layer a cell does not hold, so that a GDS that
lost a layer cannot pass. kurib_switch is drawn in Metal1 and Metal2 only, and make rules failed
on it for M3.e to TM2.bR. Those seven rules are now skipped for that cell alone, and the Makefile
says why beside the list.

## Buffer: phase margin with fast transistors cold
The buffers' input pair works in weak inversion, where gm goes as 1/T, so the loop crosses over
highest with fast transistors at -40 C, and with cap bcs Cc is at its smallest there. Cc (then
43 um square, 2.8 pF) had been set between the unity-gain frequency at ss devices, 1.08 V, 105 C
with cap wcs and the margins at ss devices with cap bcs, and neither the three corners nor the
crossings run put fast transistors cold. At ff, 1.08 V, -40 C the buffers crossed over at
6.1 MHz (4.0 MHz at ff_1v32_105) and kept 59.36 degrees, and 59.51 degrees at 1.32 V (stability
bench, extracted leaves), under the specification's 60. The schematic read 60.25 degrees.

A scan of Cc's side on the schematic (whole circuit, worse buffer) set the fix:

| Cc side | ff, 1.08 V, -40 C | ss, 1.08 V, 105 C, unity-gain frequency |
|---|---|---|
| 43 um | 60.25 deg | 3.33 MHz |
| 44 um | 61.72 deg | 3.20 MHz |
| 45 um | 63.10 deg | 3.07 MHz |
| 46 um | 64.42 deg | 2.94 MHz |

46 um would put the slowest loop under the design's aim of 3 MHz. Cc is now 45 um (3.0 pF), which
gives 62.29 degrees at 1.08 V and 62.44 degrees at 1.32 V with fast transistors cold, 10.49 dB of
gain margin there, and 3.06 MHz at ss devices, 1.08 V, 105 C with cap wcs (extracted leaves; the
first two from the sign-off run, the last from `signoff sim` of the stability bench). The
stability_fast_cold row now holds that point in CI, and the crossings run covers fast
transistors at -40 C at both supplies.
