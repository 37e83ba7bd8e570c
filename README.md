# Kurib

Kurib is a bias-distribution macro for an 8-lane optical receiver on IHP SG13G2. It sinks eight
matched 100 uA tail currents into lane front ends placed 100 um apart, and keeps them within 1% of
each other while a linear threshold gradient runs along the row. It does this by resistive
interpolation biasing (Satyanarayana and Suyama, "Resistive Interpolation Biasing: A Technique for
Compensating Linear Variation in an Array of MOS Current Sources", IEEE JSSC 1995, Section III).
A reference stack at each end of the row takes a mirrored copy of the host's reference current,
so its gate voltage carries the local threshold. A unity-gain buffer copies each end's gate
voltage onto its end of an rhigh string, and every lane's gate hangs on the string at its own
position, so a linear gradient is cancelled with no switching or calibration.

A bowed profile is not cancelled by two ends. With MID high, Kurib runs in its three-point mode:
a third reference stack at the middle of the row (x = 450 um), with its own level shift and
buffer, drives the string's inner node VM between lanes 3 and 4, so each half of the row is
interpolated on its own and the error of a bow falls to about a quarter. With MID low, Kurib is
the specification's two-point circuit, and the middle generator is off and cut from the string.
Both modes are signed off.

Every circuit is a hand-written SPICE subcircuit on sg13_lv devices, sized from gm/ID tables
swept from the kit (`make gmid`, tables in gmid/tables). Supply is 1.08 to 1.32 V and the
temperature range is -40 to 105 C. Every leaf cell (the core, the buffer, the bias and the level
shift) is drawn by its own gdstk script, and the macro places them and draws the wires between
them. Every row of the sign-off simulates the extracted leaves joined by wire loads measured from
those wires, and the macro's own row runs on the whole macro extracted. A Verilog-A model
(model/kurib.va) gives the lane currents against gradient, supply and corner, and carries the
sweeps too long for CI. The datasheet for integrators is doc/datasheet.md.

Kurib has no clocked logic. EN and MID are decoded by two inverters and a NAND gate in
kurib_bias, so there is no synthesised block, no OpenROAD flow and no logic fault.

## Block diagram

```
 IREF   EN   MID                                                  VDD
   |     |    |                                                    |
 +-------------------------------------------------------------------+
 | kurib_bias: cascoded PMOS mirror, VCAS and VCP branches,           |
 |             EN and MID decode, clamps                              |
 +-------------------------------------------------------------------+
  IRA IDA ISA IBA |   IRM IDM ISM IBM, MIDEN   VCAS (all eleven stacks)   IBB | ISB IDB IRB
   |   |   |      v          |                                          v   |   |   |
   +---+  [shift A] [buffer A]   [shift M] [buffer M]-[switch]   [buffer B] [shift B] +---+
     |     |     |    ^    |         |  GM    ^  |        |        |    ^    |     |     |
     DA----+     GA---+    VA-R-T0- .. -T3-R-VM-R-T4- .. -T7-R-VB  +---GB    +----DB
     |            |              |C      |C  |   |C      |C         |              |
  [ref A]---------+            sink0 .. sink3 [ref M] sink4 .. sink7 +----------[ref B]
                                 |       |         |       |
                               OUT0    OUT3      OUT4    OUT7
```

Each reference stack is diode-connected through a level shift (kurib_shift). The reference
current enters the core at the drain pin (DA), the shift holds DA 0.12 to 0.15 V above the gate
pin (GA), and the buffer senses GA, whose wire carries no direct current. The shift lets the
reference stack work at the lanes' own terminal voltages: its cascode has room above the main
device, and its main device sits at the lanes' VDS. Because the shift lies inside the
reference's own loop, GA is the gate voltage that carries the reference current at the local
threshold whatever the shift's own drift. The shift is 100 squares of rppd carrying a 5 uA copy
of the host current, which is sunk at GA and given back at DA, so the stack still carries IRA.

| Cell | File | Contents |
|---|---|---|
| kurib_core | cells/kurib_core.spice, layout/kurib_core.py | eleven identical cascoded stacks (main W 32 um L 4 um, cascode W 160 um L 2 um), reference M among them at 450 um, 9 x 100 kOhm rhigh string of 50 kOhm units with the inner node VM of the middle segment as a pin, three 6.7 pF cap_cmim per lane tap; drawn, with a TopMetal2 VSS rail |
| kurib_shift | cells/kurib_shift.spice, layout/kurib_shift.py | one end generator's level shift: rppd from DA to GA at a 5 uA copy, 2 pF across it, the sink mirror at GA and a clamp that holds GA at VSS with EN low |
| kurib_buffer | cells/kurib_buffer.spice, layout/kurib_buffer.py | two-stage OTA with an NMOS input pair in weak inversion, NMOS cascodes on the input drains with boost sinks, PMOS second stage, and Cc returned to the INP-side cascode source |
| kurib_bias | cells/kurib_bias.spice, layout/kurib_bias.py | low-voltage cascode PMOS mirror from IREF (1:1 to IRA, IRB and IRM, 1:10 to the buffers, 1:20 to the shifts), VCAS branch that tracks the sink main's vdss, VCP branch, EN inverters, the MID decode (MIDEN = MID and EN) that switches the middle copies' gates, and clamps |
| kurib_switch | cells/kurib_switch.spice, layout/kurib_switch.py | two stacked NMOS (W 1 um, L 0.13 um) in series between buffer M's output and VM, closed by MIDEN inside buffer M's Kelvin loop |
| kurib | cells/kurib.spice, layout/kurib.py | the top level: the bias, the core, three buffers and three shifts (ends A and B, and the middle generator with its switch), joined by wire loads measured from the drawn routes (the kit's Rparasitic and cparasitic, cells/kurib_wires.spice); drawn as the macro |

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | sink sources and tap capacitors return here |
| EN | input | active high, CMOS level; low turns every lane off |
| MID | input | active high, CMOS level, static; high runs the middle generator (three-point mode), low leaves the two-point circuit. Ignored while EN is low |
| IREF | input | the host draws 100 uA out of this pin (a PMOS diode input) |
| OUT0 to OUT7 | output | lane sinks, 100 uA each; within 1% of the 0.6 V current from 0.4 V to VDD at every corner and hot crossing (doc/datasheet.md) |

## Layout

![kurib macro layout](doc/layout_macro.png)

The macro (layout/kurib.py, build/gds/kurib.gds) is 1356.2 x 500.0 um, 0.678 mm2. The core's row
runs along the top, reference A at x = 0 and reference B at x = 900 um in the core's frame, and
its OUT pins sit on the top edge right above their lanes. Each end generator, the level shift
above the buffer, stands beyond its reference stack across a 30 um channel of Metal4 risers, the
side A cells mirrored so that their pins face the channel and side B the mirror image of side A.
kurib_bias sits below the row, and the middle generator (shift M above buffer M, not mirrored,
and the switch beside shift M) stands right of it, across a channel of risers that takes the
bias's middle copies from its right edge. Between the core and the bias a band of Metal3 tracks
carries the bias's outputs to both end channels, and a TopMetal2 bus over it feeds the core's
VSS rail at both ends and on either side of reference M (x = 425 and 475 um). Above the band, a
corridor of Metal3 tracks takes the middle generator's six wires to the core, where they rise on
Metal4 in the gap between the MIM columns of lanes 3 and 4 and end at DM above reference M's
ring, at GM above the string and at VM below it. Every wire is drawn as straight segments from one route
table, the only routing there is. The reference currents enter at DA and DB, the shift feeds at
the shifts' own DA pads, the buffers sense GA and GB at the core's pins, and each buffer drives
its string end and senses it on two separate wires. The wires that carry the bias's currents
keep clear of every matched row (tests/test_macro_layout.py checks them against the leaves'
tagged groups and the stacks' rings), and no MIM lies within 20 um of a stack.

scripts/wire_loads.py reads the route table and writes each wire's resistance and capacitance
(the kit's typical sheet resistance, via cuts and capacitance per area and edge, from its Magic
extraction rules) into cells/kurib_wires.spice, which the simulated top level cells/kurib.spice
includes. Its printout (`make wires`, computed from the drawn routes, no simulation) gives the
figures here. The reference feeds run 3 um wide and come to 34 Ohm (IRA), 43 Ohm (IRB) and
27 Ohm (IRM), the 5 and 10 uA feeds 18 to 114 Ohm, the end generators' sense wires about 20 Ohm
and the middle generator's, which cross to the core, 68 to 76 Ohm. The same script writes the LVS
copy layout/kurib.spice, in which each wire's two ends are one net, and solves the VSS straps:
with 100 uA in each stack, reference M included, the eleven sources lie within 21 uV of each
other, against the core's budget of 0.1 mV.

Pins, from the LEF abstract layout/kurib.lef (written from the GDS by scripts/lef.py), with
positions from the macro's lower-left corner:

| Pin | Layer | Direction, use | Shape (um) | Position of its lower-left corner (um) |
|---|---|---|---|---|
| OUT0 to OUT7 | Metal2 | output, analog | 0.6 x 1.0 on the top edge | x = 327.8 + 100 k, y = 499.0 |
| VDD | TopMetal2 | inout, power | 15 x 5 on the bottom edge | x = 558.1, y = 0 |
| VSS | TopMetal2 | inout, ground | two of 20 x 5 on the bottom edge | x = 458.1 and 920.1, y = 0 |
| MID | Metal2 | input, signal | 1 x 1 on the bottom edge | x = 481.6, y = 0 |
| EN | Metal2 | input, signal | 1 x 1 on the bottom edge | x = 485.6, y = 0 |
| IREF | Metal2 | inout, analog | 1 x 1 on the bottom edge | x = 517.6, y = 0 |

The integrator provides:
- a host sink of 100 uA out of IREF, working from 0.52 V to 1.24 V (doc/datasheet.md, Pins);
- MID tied or driven to a static level, high for the three-point mode;
- VDD and VSS decoupling at the macro, and both VSS pins joined, because each feeds half the bus;
- each lane's wiring from its OUT pin straight up to its front end, the tail node held between
  0.4 V and VDD;
- fill, which the macro leaves to the chip (its DRC runs without the density rules), and a
  keep-out for other wiring over the core's stack row and the leaves' matched rows.

For a schematic, xschem/kurib.sym is the macro's symbol, and xschem/kurib_tb.sch a testbench
that `make xschem-tb` netlists in batch and runs at tt (99.8 uA a lane, on the leaves'
schematics, in CI). For a digital top level,
cells/kurib.v is a Verilog stub with the same ports and no logic.

### Drawn core

![kurib_core layout](doc/layout.png)

The drawn core is 970 x 294 um (doc/layout.png, made by scripts/layout_png.py from the GDS).
One stack cell, the eight-finger cascode above the main device inside its own ring of substrate contacts, is
placed eleven times by translation, on the 100 um pitch with reference A at x = 0 and reference B at
x = 900 um in line with the lanes, and reference M at x = 450 um between lanes 3 and 4 (26 um
from their rings). A 20 um TopMetal2 VSS rail and the Metal3 VCAS line run over
the row and 35 um past its ends, so the end stacks see the same wires as the lanes. The 18 rhigh
units of the string lie in one orientation 27 um below the rings, with each tap at its lane's x
and joined to its main gate by the same Metal2 wire. The reference gates end on a pad of the same
shape and reach the GA and GB pins, apart from the string ends VA and VB. Reference M's gate wire ends
at the GM pin 4 um above the string, and VM leaves the middle segment's inner node on Metal2 at
x = 443 um, down to its pin below the string. Three 6.7 pF cap_cmim stand in each lane column
below the string (107,094 um2 of MIM in all), none within 20 um of a stack. The gap between the
columns of lanes 3 and 4 holds no Metal5 tab and no riser, so the macro's wires can rise through
it to reference M. The rail is fed at both ends and at x = 425 and 475 um, in the gaps beside
reference M's ring, and its drop between stacks is 21 uV by the hand calculation beside it in the
script, with the feeds held equal. In the macro they come from the bus's risers, and the solve
above gives 21 uV.

### Drawn leaves

| kurib_buffer | kurib_bias | kurib_shift |
|---|---|---|
| ![kurib_buffer layout](doc/layout_buffer.png) | ![kurib_bias layout](doc/layout_bias.png) | ![kurib_shift layout](doc/layout_shift.png) |

The buffer, the bias and the level shift are drawn the same way as the core (layout/kurib_buffer.py,
layout/kurib_bias.py, layout/kurib_shift.py, with the drawing helpers in layout/draw.py). Each
carries the matching its job needs, and each matched device is tagged in the GDS with its group,
so the rule script can measure the groups' centroids.

- kurib_buffer (158 x 97 um). Each input device is split into two halves placed ABBA in one row
  with a dummy at each end, and the NMOS cascodes above them in the same order. The PMOS mirror
  load is interdigitated ABBAABBAABBA between two dummies, with the drive, the damping capacitor
  and the small PMOS devices in the same NWell. Cc (45 x 45 um) stands beside the pair, not over
  it. The boost sinks run in six rows of alternating sides, and the bias, tail and second-stage
  sink are built from one 2.75 um finger in adjacent rows.
- kurib_bias (384 x 146 um). The mirror row is one column per 10 um main finger with its
  two-finger cascode unit above it. The mirror input and the 1:1 copies IRA, IRB and IRM take 80
  columns in a mirror-symmetric order between dummies, and the buffer and shift copies (the
  middle generator's among them) and the branch feeds stand outside them in the same row. The
  middle copies' gates are switched (PGM and VCPM), so the VCP line over the cascodes is cut
  round each of their columns. The gate filter's rhigh units and cap_cmim sit beside the row, and
  the VCP and VCAS branches, the EN and MID decode, the gate switches and the clamps in two rows
  below it. The middle copies leave from pins on the right edge.
- kurib_shift (60 x 50 um). The five rppd units stand side by side in one orientation, the 2 pF
  cap_cmim beside them, and the 5 uA sink mirror is drawn as two halves of each device in ABBA
  order between dummies.
- kurib_switch (5 x 5 um). The two NMOS share one poly bar for EN inside a substrate ring, and are
  drawn in Metal1 and Metal2 only.

Every leaf has a ring of plain substrate contacts with a TopMetal2 VSS strap on its lower side,
and the PMOS devices sit in NWell with plain n+ ties, so neither LVS tool sees a tap device.
Dummies have every terminal on one rail and both LVS tools drop them.

The checks below were run on this commit's GDS: signoff's by `signoff run` on each cell's
configuration (signoff/kurib_macro.toml for the macro), the others by the make targets. The
macro's configuration has one row, the gradient at +22 and -22 mV on the whole macro extracted
flat with MID low, whose bench finds the eleven stacks by their drains.

| Check | Command | kurib_core | kurib_buffer | kurib_bias | kurib_shift | kurib_switch | kurib (macro) |
|---|---|---|---|---|---|---|---|
| DRC, kit's KLayout deck (density and antenna rules not run there) | `signoff run signoff/CONFIG.toml` | clean | clean | clean | clean | clean | clean |
| LVS, Magic and netgen | same | match | match | match | match | match | match, against layout/kurib.spice |
| LEF abstract, signoff's lef check | same | | | | | | pass (layout/kurib.lef) |
| Area (signoff's figure) | same | 285,570 um2 | 15,393 um2 | 56,160 um2 | 3,044 um2 | 26 um2 | 678,100 um2 |
| The cell's own rows | same | core_gradient 0.154% (at most 1%) | buffer_offset 50.0 uV (at most 300 uV) | copy_error 0.225%, copy_error_mid 0.233% (at most 0.3%), mid_off 0.051 uA (at most 0.1 uA) | shift_window 3.7 mV inside (at least 0) | off_leakage 0.65 nA (at most 0.8 nA), on_resistance 122 kOhm (at most 200 kOhm) | macro_gradient 0.154% (at most 1%), extracted macro |
| LVS, kit's KLayout deck, against the generated CDL copy layout/CELL.cdl | `make lvs-klayout` | match | match | match | match | match | match |
| Antenna, kit's KLayout deck with --antenna_only | `make antenna` | clean | clean | clean | clean | clean | clean |
| LU.b, every part of each N+ area within 20 um of a tie | `make rules` | 11.3 um | 17.4 um | 6.3 um | 4.4 um | 1.8 um | 17.4 um |
| Wide-metal spaces (M1.e, M1.f, M2.e to M5.f, TM2.bR) | same | kept | kept | kept | kept | M1 and M2 kept (no upper metal) | kept |
| Common centroid, each member within 0.1 um of its group's centroid | same | no group | 0.000 um (input, cascode, load) | 0.000 um (mirror, mirror_cascode) | 0.000 um (sink) | no group | measured in each leaf |

The bias's copy error is worst in the three-point mode. Its middle copies' mains then hang on the
mirror's gate through the 100 kOhm filter, and their gate current lowers every copy by 0.085% at
ff_1v32_105 (0.140% with MID low, 0.225% with MID high, sign-off run of signoff/kurib_bias.toml,
extracted bias).

The rule script (kurib/rules.py) measures the whole N+ area, because the kit's own LU.b check
passes an area that merely touches the 20 um zone around a tie. A planted layout fault,
input_quad_out_of_order, trades two of the buffer's input halves so that ABBA becomes ABAB,
with the wiring following. Both LVS runs still match, and the centroid measure fails at 6.38 um
(signoff/kurib_buffer.toml lists it, and tests/test_layout_faults.py runs it with the kit's
KLayout LVS).

## Model

model/kurib.va (OpenVAF, `make model` writes build/kurib.osdi) has the macro's own pins, so it
drops into any bench in place of the transistors. Its equations follow the circuit. The host
current sets the IREF pin voltage and the two reference copies. Each reference gate follows the
stack's gate law at its copy plus the local threshold shift, and each string end adds its
buffer's offset. A tap is the straight line between the ends at the lane's string fraction, less
the sag of the sinks' gate current, and a lane's current is the sink law at its tap less its own
threshold shift. The model has the MID pin too. With MID high, VM is reference M's gate plus
buffer M's offset, each tap is the straight line between the two driven nodes on either side of
it, and the sag is that of a string held at three nodes. The threshold profile and the mismatch terms are instance parameters. Every other
parameter is fitted by the model bench (benches/model.py) at its corner, from block simulations
of the netlists that sign-off simulates: kurib_bias feeding both buffers, and kurib_core alone with
each reference joined to its gate through its kurib_shift. The bench then runs the model and the
whole circuit on transistors at +22 and -22 mV and prints the worst lane difference (the model
row) and every fitted parameter. Its worst lane difference is 0.019 uA at tt, 0.027 uA at
ss_1v08_m40 and 0.072 uA at ff_1v32_105 with MID low, and 0.058, 0.056 and 0.078 uA with MID
high, against 1 uA (make views, extracted core and leaves). The model has no term for the
leakage into VM with MID low, and at ff_1v32_105 the transistors' lanes 3 and 4 sit 0.07 uA below
the model's while the end lanes agree. Past three
units of their exponent, the IREF pin law and the sink law continue as straight lines, so that
ngspice cannot settle on a far point where the currents are kiloamperes.

`make sweeps` runs the long sweeps on the model, with parameters from the model bench at each
corner, into doc/sweeps (generated files that name their generator and the run behind them) and
doc/plots. With interpolation the worst lane stays at 0.042% from -50 to +50 mV, while every lane
on reference A alone (the single-reference mirror that interpolation replaces) passes 1% at
3.7 mV. With MID low a bowed threshold profile is not corrected and takes the worst lane to 1% at
about 4 mV of bow. With MID high a 5 mV bow leaves 0.29% on the model (1.27% with MID low), and
the worst lane stays within 0.5% up to a bow of about 8 mV. The transistors, from the bow bench
that make sweeps runs on the extracted leaves, read 0.32% and 1.33% at a 5 mV bow with a 22 mV
gradient. From 1.08 to 1.32 V the lane mean moves by 0.051 uA. Ten thousand mismatch samples drawn from the kit's mismatch figures give 0.53 to 0.63% sigma/mean per
lane, led by the buffers' offset of 0.78 mV sigma, against 0.49 to 0.60% from the 30 transistor
samples with MID low and the specification's 1.5%.

A planted circuit fault, string_ends_swapped (tests/faults), wires the core's string ends the
wrong way round at the top level. No block changes, so the model's fitted parameters do not move,
but under the gradient each tap takes the voltage meant for the mirror-image position, and the
model row fails at every corner (10.1 to 15.8 uA in the sign-off run, extracted leaves).

Two more planted faults guard the rest. buffer_b_senses_drain_wire takes buffer B's input from
the reference current's wire instead of the gate pin, and the sense row fails. taps_swapped joins
lanes 2 and 3 to each other's taps in the core's schematic, its CDL copy and its layout alike, so
both LVS runs still match, and the gradient row fails at every corner (1.46 to 2.18% in the
two-point sign-off run, extracted leaves), because
the gradient bench places each stack by the port it drains and not by where its gate sits on the
string. A layout fault, reference_gate_on_string_end, is caught by the core's LVS, and another,
macro_input_on_string_end, draws the buffers' input wires on the string ends' track, which the
macro's LVS catches. reference_m_gate_on_tap3 joins reference M's gate to lane 3's tap in the
core's schematic, CDL copy and layout, so both LVS runs match and the linear rows read almost as
before, because the gradient is zero at 450 um. The bow row of the three-point sign-off run
catches it at every corner (0.96% at ss_1v08_m40 against 0.5%, extracted leaves).

## Results

doc/views.md, written by `make views`, gives every row's worst figure over its corners in each
view. The schematic column has every block from its schematic (`signoff sim --schematic`). The
extracted column has kurib_core, kurib_buffer, kurib_bias, kurib_shift and kurib_switch from their extracted
layouts, capacitance only, joined by the top level's wire loads measured from the drawn routes,
as the sign-off run simulates them. The model column holds the rows that the model speaks to.
The whole circuit's rows come twice, with MID low (the two-point mode, vm_leakage among them) and
with MID high (marked, with the bow, mode-change and buffer M rows). The next six rows are the
drawn leaves' own rows, each on its cell alone, and the last is the macro's own, on the whole
macro extracted flat with MID low (no schematic view). The sign-off run of this commit on a clean clone,
which CI makes, gives the same figures as the extracted column. Per-corner figures are in
doc/datasheet.md. One stretch row is missed, on the schematic only: lane 7's sigma/mean of 0.715%
with MID low against the design's own aim of 0.7%, which gates nothing (the extracted view reads
0.574%).

| Row | Limit | Schematic | Extracted layout | Model |
|---|---|---|---|---|
| function_typical | at most 2 % | 0.2454 at tt | 0.2284 at tt | 0.209 at tt gradient_mv=0.0 |
| function | at most 5 % | 0.5638 at ff_1v32_105 | 0.5378 at ff_1v32_105 | 0.456 at ff_1v32_105 gradient_mv=0.0 |
| function_disabled | at most 1 uA | 0.2776 at ff_1v32_105 | 0.2775 at ff_1v32_105 |  |
| startup | at most 500 us | 174.3 at ss_1v08_m40 | 175.5 at ss_1v08_m40 |  |
| stability | at least 60 deg | 67.32 at ff_1v32_105 | 66.57 at ff_1v32_105 |  |
| gradient | at most 1 % | 0.1541 at ff_1v32_105 gradient_mv=22.0 | 0.1537 at ff_1v32_105 gradient_mv=22.0 | 0.1113 at ff_1v32_105 gradient_mv=-22.0 |
| gradient_stretch | at most 0.3 % (stretch) | 0.1541 at ff_1v32_105 gradient_mv=22.0 | 0.1537 at ff_1v32_105 gradient_mv=22.0 | 0.1113 at ff_1v32_105 gradient_mv=-22.0 |
| mismatch_lane0 | at most 0.015 | 0.006665 at tt, sigma/mean of 30 samples | 0.006049 at tt, sigma/mean of 30 samples | 0.006227 at tt, 10,000 samples (make sweeps) |
| mismatch_lane1 | at most 0.015 | 0.00632 at tt, sigma/mean of 30 samples | 0.005967 at tt, sigma/mean of 30 samples | 0.005781 at tt, 10,000 samples (make sweeps) |
| mismatch_lane2 | at most 0.015 | 0.005936 at tt, sigma/mean of 30 samples | 0.004888 at tt, sigma/mean of 30 samples | 0.005476 at tt, 10,000 samples (make sweeps) |
| mismatch_lane3 | at most 0.015 | 0.005817 at tt, sigma/mean of 30 samples | 0.00531 at tt, sigma/mean of 30 samples | 0.005323 at tt, 10,000 samples (make sweeps) |
| mismatch_lane4 | at most 0.015 | 0.005855 at tt, sigma/mean of 30 samples | 0.005054 at tt, sigma/mean of 30 samples | 0.00529 at tt, 10,000 samples (make sweeps) |
| mismatch_lane5 | at most 0.015 | 0.005885 at tt, sigma/mean of 30 samples | 0.005116 at tt, sigma/mean of 30 samples | 0.005505 at tt, 10,000 samples (make sweeps) |
| mismatch_lane6 | at most 0.015 | 0.006202 at tt, sigma/mean of 30 samples | 0.005678 at tt, sigma/mean of 30 samples | 0.005805 at tt, 10,000 samples (make sweeps) |
| mismatch_lane7 | at most 0.015 | 0.00715 at tt, sigma/mean of 30 samples | 0.005735 at tt, sigma/mean of 30 samples | 0.006335 at tt, 10,000 samples (make sweeps) |
| noise | at most 15 pA/rtHz | 6.134 at ff_1v32_105 | 6.119 at ff_1v32_105 |  |
| noise_stretch | at most 10 pA/rtHz (stretch) | 6.134 at ff_1v32_105 | 6.119 at ff_1v32_105 |  |
| ripple | at most 20 uA/V | 1.778 at ff_1v32_105 | 2.035 at ff_1v32_105 |  |
| compliance | at most 1 % | 0.1898 at ss_1v08_m40 | 0.1898 at ss_1v08_m40 |  |
| power | at most 0.8 mA | 0.3908 at tt | 0.3909 at tt |  |
| model | at most 1 uA | 0.0724 at ff_1v32_105 gradient_mv=22.0 | 0.0723 at ff_1v32_105 gradient_mv=22.0 |  |
| sense | at most 10 uV | 0.006368 at ff_1v32_105 | 0.004588 at ff_1v32_105 |  |
| buffer_supply | at most 0.05 V/V | 0.01853 at ff_1v32_105 | 0.01838 at ff_1v32_105 |  |
| buffer_gain_margin | at least 10 dB | 11.45 at ff_1v32_105 | 11.14 at ff_1v32_105 |  |
| stability_fast_cold | at least 60 deg | 63.1 at ff_1v32_105 temp=-40.0 vdd=1.08 | 62.29 at ff_1v32_105 temp=-40.0 vdd=1.08 |  |
| reference_loop | at least 60 deg | 74.18 at ss_1v08_m40 | 76.08 at ss_1v08_m40 |  |
| headroom | at least 30 mV | 30.88 at ss_1v08_m40 | 30.88 at ss_1v08_m40 |  |
| reference_vds | at most 5 mV | 1.924 at ff_1v32_105 | 1.927 at ff_1v32_105 |  |
| output_resistance | at least 1 MOhm | 1.118 at ff_1v32_105 | 1.118 at ff_1v32_105 |  |
| output_floor | at most 0.45 V | 0.3821 at ff_1v32_105 | 0.3822 at ff_1v32_105 |  |
| output_floor_budget | at least 0 mV | 67.9 at ff_1v32_105 | 67.8 at ff_1v32_105 |  |
| mismatch_stretch_lane0 | at most 0.007 (stretch) | 0.006665 at tt, sigma/mean of 30 samples | 0.006049 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane1 | at most 0.007 (stretch) | 0.00632 at tt, sigma/mean of 30 samples | 0.005967 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane2 | at most 0.007 (stretch) | 0.005936 at tt, sigma/mean of 30 samples | 0.004888 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane3 | at most 0.007 (stretch) | 0.005817 at tt, sigma/mean of 30 samples | 0.00531 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane4 | at most 0.007 (stretch) | 0.005855 at tt, sigma/mean of 30 samples | 0.005054 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane5 | at most 0.007 (stretch) | 0.005885 at tt, sigma/mean of 30 samples | 0.005116 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane6 | at most 0.007 (stretch) | 0.006202 at tt, sigma/mean of 30 samples | 0.005678 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane7 | at most 0.007 (stretch) | 0.00715 at tt, sigma/mean of 30 samples (missed) | 0.005735 at tt, sigma/mean of 30 samples |  |
| vm_leakage | at most 1.5 nA | 1.168 at ff_1v32_105 | 1.169 at ff_1v32_105 |  |
| function_typical, MID high | at most 2 % | 0.1977 at tt | 0.1765 at tt | 0.1546 at tt gradient_mv=0.0 |
| function, MID high | at most 5 % | 0.3434 at ff_1v32_105 | 0.3078 at ff_1v32_105 | 0.275 at ff_1v32_105 gradient_mv=0.0 |
| function_disabled, MID high | at most 1 uA | 0.2776 at ff_1v32_105 | 0.2775 at ff_1v32_105 |  |
| startup, MID high | at most 500 us | 47.97 at ss_1v08_m40 | 47.61 at ss_1v08_m40 |  |
| stability, MID high | at least 60 deg | 67.33 at ff_1v32_105 | 66.58 at ff_1v32_105 |  |
| gradient, MID high | at most 1 % | 0.02877 at ff_1v32_105 gradient_mv=22.0 | 0.02882 at ff_1v32_105 gradient_mv=22.0 | 0.03622 at ff_1v32_105 gradient_mv=-22.0 |
| gradient_stretch, MID high | at most 0.3 % (stretch) | 0.02877 at ff_1v32_105 gradient_mv=22.0 | 0.02882 at ff_1v32_105 gradient_mv=22.0 | 0.03622 at ff_1v32_105 gradient_mv=-22.0 |
| mismatch_lane0, MID high | at most 0.015 | 0.00542 at tt, sigma/mean of 30 samples | 0.005793 at tt, sigma/mean of 30 samples | 0.006227 at tt, 10,000 samples (make sweeps) |
| mismatch_lane1, MID high | at most 0.015 | 0.004332 at tt, sigma/mean of 30 samples | 0.005417 at tt, sigma/mean of 30 samples | 0.005781 at tt, 10,000 samples (make sweeps) |
| mismatch_lane2, MID high | at most 0.015 | 0.004267 at tt, sigma/mean of 30 samples | 0.004858 at tt, sigma/mean of 30 samples | 0.005476 at tt, 10,000 samples (make sweeps) |
| mismatch_lane3, MID high | at most 0.015 | 0.004771 at tt, sigma/mean of 30 samples | 0.006088 at tt, sigma/mean of 30 samples | 0.005323 at tt, 10,000 samples (make sweeps) |
| mismatch_lane4, MID high | at most 0.015 | 0.005117 at tt, sigma/mean of 30 samples | 0.005366 at tt, sigma/mean of 30 samples | 0.00529 at tt, 10,000 samples (make sweeps) |
| mismatch_lane5, MID high | at most 0.015 | 0.005214 at tt, sigma/mean of 30 samples | 0.004463 at tt, sigma/mean of 30 samples | 0.005505 at tt, 10,000 samples (make sweeps) |
| mismatch_lane6, MID high | at most 0.015 | 0.005066 at tt, sigma/mean of 30 samples | 0.005333 at tt, sigma/mean of 30 samples | 0.005805 at tt, 10,000 samples (make sweeps) |
| mismatch_lane7, MID high | at most 0.015 | 0.006496 at tt, sigma/mean of 30 samples | 0.005313 at tt, sigma/mean of 30 samples | 0.006335 at tt, 10,000 samples (make sweeps) |
| noise, MID high | at most 15 pA/rtHz | 9.33 at ff_1v32_105 | 9.307 at ff_1v32_105 |  |
| noise_stretch, MID high | at most 10 pA/rtHz (stretch) | 9.33 at ff_1v32_105 | 9.307 at ff_1v32_105 |  |
| ripple, MID high | at most 20 uA/V | 3.506 at ff_1v32_105 | 4.573 at ff_1v32_105 |  |
| compliance, MID high | at most 1 % | 0.1898 at ss_1v08_m40 | 0.1899 at ss_1v08_m40 |  |
| power, MID high | at most 0.8 mA | 0.5679 at tt | 0.5679 at tt |  |
| model, MID high | at most 1 uA | 0.0858 at ff_1v32_105 gradient_mv=22.0 | 0.0779 at ff_1v32_105 gradient_mv=22.0 |  |
| sense, MID high | at most 10 uV | 0.009557 at ff_1v32_105 | 0.009604 at ff_1v32_105 |  |
| buffer_supply, MID high | at most 0.05 V/V | 0.0187 at ff_1v32_105 | 0.01707 at ff_1v32_105 |  |
| buffer_gain_margin, MID high | at least 10 dB | 11.45 at ff_1v32_105 | 11.14 at ff_1v32_105 |  |
| stability_fast_cold, MID high | at least 60 deg | 63.11 at ff_1v32_105 temp=-40.0 vdd=1.08 | 62.3 at ff_1v32_105 temp=-40.0 vdd=1.08 |  |
| reference_loop, MID high | at least 60 deg | 72.64 at ss_1v08_m40 | 75.83 at ss_1v08_m40 |  |
| headroom, MID high | at least 30 mV | 30.9 at ss_1v08_m40 | 30.9 at ss_1v08_m40 |  |
| reference_vds, MID high | at most 5 mV | 1.74 at ff_1v32_105 | 1.742 at ff_1v32_105 |  |
| output_resistance, MID high | at least 1 MOhm | 1.12 at ff_1v32_105 | 1.12 at ff_1v32_105 |  |
| output_floor, MID high | at most 0.45 V | 0.3821 at ff_1v32_105 | 0.3822 at ff_1v32_105 |  |
| output_floor_budget, MID high | at least 0 mV | 67.9 at ff_1v32_105 | 67.8 at ff_1v32_105 |  |
| mismatch_stretch_lane0, MID high | at most 0.007 (stretch) | 0.00542 at tt, sigma/mean of 30 samples | 0.005793 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane1, MID high | at most 0.007 (stretch) | 0.004332 at tt, sigma/mean of 30 samples | 0.005417 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane2, MID high | at most 0.007 (stretch) | 0.004267 at tt, sigma/mean of 30 samples | 0.004858 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane3, MID high | at most 0.007 (stretch) | 0.004771 at tt, sigma/mean of 30 samples | 0.006088 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane4, MID high | at most 0.007 (stretch) | 0.005117 at tt, sigma/mean of 30 samples | 0.005366 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane5, MID high | at most 0.007 (stretch) | 0.005214 at tt, sigma/mean of 30 samples | 0.004463 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane6, MID high | at most 0.007 (stretch) | 0.005066 at tt, sigma/mean of 30 samples | 0.005333 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane7, MID high | at most 0.007 (stretch) | 0.006496 at tt, sigma/mean of 30 samples | 0.005313 at tt, sigma/mean of 30 samples |  |
| middle_buffer_loop, MID high | at least 60 deg | 69.84 at tt | 69.17 at tt |  |
| middle_buffer_gain_margin, MID high | at least 10 dB | 13.65 at ff_1v32_105 | 13.36 at tt |  |
| bow, MID high | at most 0.5 % | 0.3888 at ss_1v08_m40 bow_mv=5.0 gradient_mv=22.0 | 0.3887 at ss_1v08_m40 bow_mv=5.0 gradient_mv=22.0 |  |
| mode_settle, MID high | at most 500 us | 30.06 at ss_1v08_m40 | 30.73 at ss_1v08_m40 |  |
| mode_lane_max, MID high | at most 110 uA | 101.3 at tt | 101.1 at tt |  |
| mode_lane_min, MID high | at least 0 uA | 26.84 at ss_1v08_m40 | 25.03 at ss_1v08_m40 |  |
| core_gradient | at most 1 % | 0.154 at ff_1v32_105 gradient_mv=22.0 | 0.1537 at ff_1v32_105 gradient_mv=22.0 |  |
| buffer_offset | at most 300 uV | 49.95 at ss_1v08_m40 | 49.95 at ss_1v08_m40 |  |
| copy_error | at most 0.3 % | 0.2539 at ff_1v32_105 | 0.2247 at ff_1v32_105 |  |
| copy_error_mid | at most 0.3 % | 0.263 at ff_1v32_105 | 0.2329 at ff_1v32_105 |  |
| mid_off | at most 0.1 uA | 0.05309 at ff_1v32_105 | 0.05109 at ff_1v32_105 |  |
| shift_window | at least 0 mV | 3.877 at ff_1v32_105 | 3.734 at ff_1v32_105 |  |
| off_leakage | at most 0.8 nA | 0.646 at ff_1v32_105 | 0.6459 at ff_1v32_105 |  |
| on_resistance | at most 200 kOhm | 122.4 at ss_1v08_m40 | 122.4 at ss_1v08_m40 |  |
| macro_gradient | at most 1 % |  | 0.1536 at ff_1v32_105 gradient_mv=22.0 |  |

The headroom bench prints the operating point that the headroom rows rest on. The three corners
come from the sign-off run, the hot crossings from `make crossings` (doc/crossings.txt), all with
the core, buffers, bias and level shifts extracted. Margins are VDS less PSP's vdss.

| Figure | tt | ss_1v08_m40 | ff_1v32_105 | tt at 105 C | ss, 1.08 V, 105 C | ff, 1.08 V, 105 C | Unit |
|---|---|---|---|---|---|---|---|
| VDD less V(IREF) | 0.498 | 0.561 | 0.413 | 0.465 | 0.514 | 0.413 | V |
| Reference gate GA | 0.464 | 0.496 | 0.435 | 0.473 | 0.513 | 0.435 | V |
| VCAS | 0.572 | 0.595 | 0.557 | 0.603 | 0.649 | 0.557 | V |
| Level shift, DA less GA | 131 | 142 | 119 | 133 | 146 | 119 | mV |
| Lane main VDS | 0.293 | 0.250 | 0.351 | 0.357 | 0.363 | 0.351 | V |
| Lane main, VDS less vdss | 42.9 | 43.8 | 42.6 | 45.1 | 47.3 | 42.7 | mV |
| Lane cascode at 0.6 V, VDS less vdss | 172 | 243 | 82 | 75 | 69 | 82 | mV |
| Reference main, VDS less vdss | 42.7 | 44.7 | 40.7 | 45.2 | 49.4 | 40.7 | mV |
| Reference cascode, VDS less vdss | 167.1 | 280.5 | 37.8 | 80.8 | 126.5 | 37.7 | mV |
| Reference main VDS less the lanes', largest | 0.23 | 0.97 | 1.93 | 0.17 | 2.10 | 1.94 | mV |
| Worst device of kurib_bias (PMOS mirror) | 33.8 | 30.9 | 32.5 | 33.8 | 31.4 | 31.5 | mV |
| Worst device of the buffers | 49.2 | 46.9 | 46.2 | 56.5 | 41.8 | 45.5 | mV |
| Worst device of the level shifts | 213 | 290 | 125 | 159 | 194 | 125 | mV |
| Worst device of the signal path | 33.8 | 30.9 | 32.5 | 33.8 | 31.4 | 31.5 | mV |
| Gate current of lane 3's main device | 0.17 | 0.04 | 0.91 | 0.30 | 0.10 | 0.91 | nA |

## Running it

The design is signed off by `signoff`, the project's sign-off tool, which must be installed on
the machine together with ngspice 45, OpenVAF, Magic, KLayout (its Python module under PYTHON_EXE), xschem, Yosys and the IHP SG13G2 kit under PDK_ROOT. Only a run
whose last line is SIGNOFF PASS is signed off. An item in signoff/pending turns a missed row into
SIGNOFF OPEN, and CI prints that list. The whole circuit is signed off in each mode:
signoff/kurib.toml picks the mode from its [vars] entry (mode = "two" holds MID low), and
`signoff run signoff/kurib.toml -D mode=three` runs it again with MID high. Each mode adds its
own rows (signoff/kurib_two.toml, signoff/kurib_three.toml) to the locked ones.

```
make run      # the whole circuit at the typical corner; prints the eight lane currents
make check    # installs the Python packages, draws every cell, builds the model, runs the tests, the layout checks and the whole sign-off run in both modes
```

Other targets:

| Target | What it does |
|---|---|
| `make layout` | writes build/gds/CELL.gds for each drawn cell from layout/CELL.py, the macro (kurib) last |
| `make wires` | writes the wire loads cells/kurib_wires.spice and the LVS copy layout/kurib.spice from the route table of layout/kurib.py; `make wires-check` fails where the committed files differ from what it writes now |
| `make lef` | writes the LEF abstract layout/kurib.lef from the macro's GDS; `make lef-check` fails where the committed one differs |
| `make xschem-tb` | netlists xschem/kurib_tb.sch in batch with xschem and runs it at tt in ngspice; fails unless every lane is 99 to 101 uA |
| `make stub` | reads cells/kurib.v with Yosys (read_slang) |
| `make extract` | extracts the drawn core and the drawn macro into build/extracted/kurib_core.spice and kurib.spice (inputs of the stack finders' tests) |
| `make lvs-klayout` | the kit's KLayout LVS of every drawn cell against its CDL copy layout/CELL.cdl, which is first checked against its generator (layout/cdl.py); fails unless each report says the netlists match |
| `make rules` | our own LU.b, wide-metal and common-centroid measurements on every drawn GDS; each leaf must tag its matched groups |
| `make antenna` | the kit's antenna rules (its KLayout DRC with --antenna_only, on one thread) on every drawn GDS, run folders in build/antenna; fails on any violation and on a log or report that does not say the layout is clean |
| `make layout-png` | redraws doc/layout.png, the leaves' pictures (doc/layout_buffer.png, doc/layout_bias.png, doc/layout_shift.png) and the macro's (doc/layout_macro.png) |
| `make model` | compiles model/kurib.va into build/kurib.osdi, which every sign-off simulation loads |
| `make plots` | runs, outside CI, the gradient, model, startup, stability, output, noise_sweep and pins benches with `signoff sim` at the three corners on the extracted core and leaves (runs under build/plots), draws the datasheet's plots into doc/plots and records the figures read off them in doc/plots/figures.txt; it also redraws the layout pictures (about a minute) |
| `make sweeps` | runs, outside CI, the model's long sweeps (gradient with and without interpolation, bow in both modes, supply, 10,000 mismatch samples against 30 transistor samples) with parameters from the model bench at each corner; results in doc/sweeps, plots in doc/plots (a few minutes) |
| `make views` | runs, outside CI, every bench of the specification's rows and of our own rows in both modes, the drawn cells' own rows among them, on the schematic and on the extracted layouts, and the model bench, and writes doc/views.md |
| `make gmid` | sweeps the gm/ID tables |
| `make crossings` | runs the shortest benches once, outside CI, at the hot crossings (tt at 105 C; ff at 1.08 V and 105 C; ss at 1.08 V and 105 C), with fast transistors at -40 C (1.32 and 1.08 V) and with the passive corners opposite to the transistors (scripts/crossings.toml), in both modes, with the VM leakage bench in the two-point mode and the bow bench in the three-point mode (results in doc/crossings.txt; 80 minutes here with other runs sharing the machine). Every binding row and every row of our own was met there. The closest were 62.3 degrees of buffer phase margin, 10.5 dB of gain margin and a bow of 0.41% with fast transistors at 1.08 V and -40 C, 31.1 mV of headroom at ss devices with bcs passives, and 1.22 nA into VM at ff, 1.08 V, 105 C |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | the SPICE subcircuits, the generated wire loads of the top level and the Verilog stub |
| model | the Verilog-A model of the macro |
| layout | the layout script of each drawn cell and of the macro, the drawing helpers they share, the generated CDL copies for the kit's KLayout LVS with their generator, the macro's LVS copy and its LEF abstract |
| xschem | the macro's symbol, a testbench and the rc file for batch netlisting |
| benches | ngspice decks and the Python benches and post scripts of the sign-off run, and the benches behind the datasheet's figures (output, noise_sweep, pins) |
| kurib | measurement code: stack finder, headroom of the signal path, loop probes and margins, settling, worst-lane pickers, output resistance and compliance, noise density, EN thresholds, model fitting, sweeps and mismatch draws, layout rules |
| gmid | the gm/ID sweep, its tables and a lookup script |
| scripts | the layout picture, KLayout LVS, antenna, wire-load, LEF, xschem testbench, crossing, plot, sweep and view scripts |
| signoff | the sign-off configurations (kurib.toml of kind models for the whole circuit, and one of kind analog for each drawn cell and for the macro with its own row), the locked limits, our own limits and the pending list |
| tests | pytest cases, the inputs that we write in tests/cases, and planted faults in tests/faults; the antenna reader's tests run the kit's deck on a small gate of their own |
| doc | the datasheet, design review table, design failures, results by view, crossing runs, the model's sweeps (doc/sweeps), plots and their figures (doc/plots), layout picture |
