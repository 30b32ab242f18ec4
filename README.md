# Frowake

Frowake is an always-on on-off-keyed wake-up receiver front end on IHP SG13G2. It
slices 250 kb/s data on a 200 MHz carrier of 20 to 300 mV peak at the detector and hands
the bits to the host, which matches the wake-up word. An npn13G2 square-law detector and
its replica feed a resistively loaded PMOS pair with a 6-bit trim DAC, a StrongARM
comparator slices the baseband eight times per bit, and SystemVerilog logic trims the
offset once at power-up and recovers the bits. Every current derives from the host's
1 uA reference through a Nagata peaking current source with emitter degeneration
(PCS-ED), so that RF on the supply does not move the bias.

## 1. Block diagram

The signal and bias paths are shown below. Names in brackets are SPICE subcircuits,
and `frowake_ctrl` is SystemVerilog.

```
 rf_in ── switch ── Cc ── Qd ── Ce ── Rf/Cf ── det ─┐                          clk
                  [fw_det]  Qr (replica) ──── ref ──┤                           │
                                          ┌─────────┴────┐  out_p/n  ┌─────────┴┐ cmp ┌──────────────┐
                                          │ PMOS pair,   ├──────────►│ StrongARM├────►│ frowake_ctrl │─► rx_bit, rx_strobe
                                          │ R loads, DAC │  [fw_bb]  │ [fw_cmp] │     │ search, rx   │─► rx_data, cal_done
                                          └──▲────▲──▲───┘           └──────────┘     └──────┬───────┘
                                             │    │  └────── trim[5:0], ctr_en, thr_en, rf_en ┘
 iref ── PMOS mirror ─┬─ PCS-ED ── output mirrors ── ib_det, ib_vb (detector), ib_bb (tail)
        [fw_bias]     └─ ib_dac (DAC and threshold cells)
```

The analog top `fw_afe` holds the four blocks, 20 pF of supply decoupling and the kit's
standard cells that buffer every digital net to and from the logic, among them the
latch-based clock gate that stops the comparator's clock while the duty-cycled mode
keeps the path off (path_en low). It places fw_bias
and `fw_core`, which holds fw_det and `fw_slicer` (baseband, comparator, decoupling and
buffers). The benches place the same levels, so that one wiring serves them all: the
startup bench puts ammeters between fw_bias and fw_core, and the offset bench drives
fw_slicer from sources with the detector's output impedance. fw_bias, fw_bb and fw_cmp
are drawn in Magic (section 7), and every bench simulates their extracted netlists. The
input switch
isolates rf_in from the detector until cal_done, so that a carrier present during the
offset search is not trimmed out as offset.

## 2. Results

The figures below come from run N, `.ci/run` in a fresh clone of commit d86e35f with an
empty HOME on an idle machine of 8 cores. fw_bias, fw_bb and fw_cmp are simulated from
their extracted layouts, and fw_det and the kit's standard cells are schematics, so
signoff reports every transistor row as met on the schematic. The rows of the receiver
are labelled "schematic, bias and slicer extracted", the bias rows, which load the
extracted fw_bias with fw_det and fw_bb, "bias extracted", the rows of the carrier at
Qd's base, which measure fw_det, "schematic", and the model's rows "model". The logic
rows run the RTL in Icarus around the model's decision streams, and the flow rows check
the routed logic with its extracted parasitics. Corners are tt (1.20 V, 27 C), slow
(ss, 1.08 V, -10 C) and fast (ff, 1.32 V, 70 C). Limits are the specification's except
in the rows marked own, and rows marked stretch or reported gate nothing. The
datasheet, doc/datasheet.rst, gives the same rows with the main curves.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Bit errors, 20 mV pattern (schematic, bias and slicer extracted, run N) | 0 | 0 | 0 | 0 |
| Bit errors, 300 mV pattern (schematic, bias and slicer extracted, run N) | 0 | 0 | 0 | 0 |
| Carrier at Qd's base, 20 mV run (mV, schematic, run N), own | 19 to 21 | 19.93 | 19.94 | 19.89 |
| Carrier at Qd's base, 300 mV run (mV, schematic, run N), own | 285 to 315 | 297.7 | 298.1 | 295.6 |
| Bias output shift, 50 mV at 1 MHz, 100 MHz, 1 GHz, worst (%, bias extracted, run N) | -2 to 2 | 0.085 | 0.107 | -0.051 |
| Bias output shift, 100 mV, worst (%, bias extracted, run N), stretch | -2 to 2 | 0.320 | 0.837 | 0.212 |
| Bias input branch shift, 50 mV, worst (%, bias extracted, run N), reported | none | 0.008 | 0.020 | -0.059 |
| Supply sensitivity, largest S over 1.08 to 1.32 V (bias extracted, run N) | 0.3 | 0.095 | 0.107 | 0.081 |
| Supply sensitivity, worst of 40 mismatch samples (bias extracted, run N) | 0.3 | 0.131 | 0.145 | 0.110 |
| ib_dac against its design value of 0.570 uA over 1.08 to 1.32 V, worst (%, bias extracted, run N), own | 10 | 2.94 | 4.95 | 1.84 |
| Offset after calibration, worst of 40 samples (mV, schematic, bias and slicer extracted, run N) | 0.5 | 0.20 | | |
| Offset before calibration, sigma of 40 samples (mV, schematic, bias and slicer extracted, run N), reported | none | 0.84 | | |
| Slicing threshold at the detector output, 40 samples (mV, schematic, bias and slicer extracted, run N) | | 1.75 to 2.25 | | |
| Bias settled within 1% (us, schematic, bias and slicer extracted, run N) | 100 | 11 | 11 | 11 |
| Calibration finished (us, schematic, bias and slicer extracted, run N) | 100 | 78 | 78 | 78 |
| Supply current while listening, transistors only (uA, schematic, bias and slicer extracted, run N) | 30 | 13.6 | | |
| Duty-cycled mode, average supply current over a listen period, transistors only (uA, schematic, bias and slicer extracted, run N and X12), own | 5 | 3.83 | 3.42 | 4.48 |
| Duty-cycled mode, supply current with the path off (uA, schematic, bias and slicer extracted, run N and X12), reported | none | 3.25 | 2.97 | 3.75 |
| Duty-cycled mode, shortest high pulse of the comparator's clock (ns, schematic, bias and slicer extracted, run N and X12), own | 200 | 250 | 249.9 | 250 |
| Duty-cycled mode, bit errors of a 16-bit word after a burst into a window (schematic, bias and slicer extracted, run N and X12), own | 0 | 0 | 0 | 0 |
| Duty-cycled mode, the logic's current with the path off (uA, flow estimate, run N), reported | none | 0.93 | | |
| Word miss rate, 1e5 words at 20 mV, noise estimated (model, run N) | 1e-3 | 0 | 0 | 0 |
| Word miss rate with the burst at a random phase of the listen period, 1e5 words at 20 mV, noise estimated (model, run N), own | 1e-3 | 0 | 0 | 0 |
| Model against transistors, baseband at 20 mV (%, model, run N) | 10 | 4.3 | 4.8 | 3.4 |
| Model against transistors, baseband at 300 mV (%, model, run N) | 10 | 4.2 | 4.0 | 4.5 |
| Logic bench, failed checks (model, run N) | 0 | 0 | | |
| Logic, outputs unknown after reset (model, run N) | 0 | 0 | | |
| Flow, routing, antenna and DRC violations (extracted, run N) | 0 | 0 | | |
| Flow, worst slack at slow and at fast Liberty, 5% derate (ns, extracted, run N) | 0 | 0.273, 0.116 | | |

All 40 offset samples at tt ran to the end, at -0.20 to +0.20 mV with trim codes 30 to
39. The coarse ramp of the offset bench moves 0.21 mV between decisions, so the offset
before calibration is resolved to 0.21 mV, and the fine ramps to 0.1 mV. The offset at
slow and fast (sweep X8) lies within 0.30 mV over the 79 samples that finished, and
sample 15 at slow stopped in a latch decision (section 8).

The listening current is that of the transistors alone, because the logic runs as
events and draws nothing from the supply. The flow's power report gives the logic
7.37 uW (6.14 uA) at the typical Liberty corner at 2 MHz with the path on and the
flow's default switching activity, an estimate, which brings the listening current to
about 19.7 uA against 30 uA. With duty set the path is on for 16 of every 256 clocks.
The flow gives the gated logic 0.93 uA with the path off and 1.26 uA averaged over a
listen period, which with the transistors' 3.83 uA comes to about 5.1 uA at tt, 2%
above the mode's goal of 5 uA (section 8). The model's word miss rates hold the
residual offset at the offset row's limit of 0.5 mV, with either sign. Their noise is
the .noise estimate of detector and baseband together with the comparator's, which a
.noise run of fw_cmp integrated over its measured integration window gives as 0.63,
0.52 and 0.71 mV rms at tt, slow and fast. The logic bench feeds the RTL 128 words of
the model's decisions at 20 and 300 mV, at 8 clock alignments and random onsets,
besides its directed groups, which include every run of zeros and of ones from 1 to 16
in a word and the carrier burst's start over all 256 clocks of the listen period. With
a 30% heavy MSB the search misses, which stays a listed case.

The duty-cycled rows at tt come from two CI runs side by side: the current and the
clock over a listen period with no carrier (duty), and a wake-up with a burst that
opens 0.5 us before the mode's first window and the word 0000000000000000 (duty_wake).
Their slow and fast figures come from sweep X12 (`make duty`), which wakes the
receiver in a window restarted from sleep with the word 0000000000000001 and sends the
whole burst of 136 us at its worst phase at tt, all with no bit error.

The offset and threshold rows at slow and fast, the corner crossings, the decode at 50,
100 and 200 mV, the sweep of the data start over the clock phases, the run with a
300 mV carrier through the offset search, the miss rate against amplitude, the host
clock's range and the duty-cycled sweep are recorded in doc/verification.rst.

## 3. Ports

The ports of `fw_afe` with the logic attached are listed in the following table.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | single supply for analog and logic |
| rf_in | input | 20 to 300 mV peak | from the off-chip antenna match, AC-coupled inside |
| iref | input | about 0.5 V below vdd | the host draws 1 uA out of this pin |
| clk | input | CMOS | 2 MHz host clock, the comparator evaluates while it is high |
| rst_n | input | CMOS | active-low reset, its release starts the calibration |
| thr | input | CMOS | 1 applies the 2 mV slicing step after calibration, and thr or duty must be 1 to receive |
| duty | input | CMOS | 1 selects duty-cycled listening after calibration and applies the step |
| rx_data | output | CMOS | comparator decision, one per clock |
| rx_bit, rx_strobe | output | CMOS | recovered bit, and a one-clock strobe at mid-bit |
| cal_done | output | CMOS | offset search finished, rf_in connected |
| trim[5:0] | output | CMOS | DAC code found by the search |

## 4. Use

The host applies the supply, draws 1 uA from iref, runs clk and releases rst_n once the
supply is up. The logic waits 64 cycles for the bias, searches the six trim bits with 4
settling cycles and 7 votes each, and raises cal_done 132 cycles after the release
(about 66 us at 2 MHz). rst_n must therefore be released within 34 us of the start of
the supply rise for the calibration to finish within 100 us of it. rf_in is connected
to the detector from then on.

thr or duty must be high to receive. With thr high the receiver slices 2 mV above the
trimmed zero at the detector output. With both low the comparator slices at the trimmed
zero, where the residual offset and the noise decide the decisions without a carrier,
and the receiver loses every bit. Each bit is timed from a confirmed 0-to-1 change of
rx_data, and rx_bit is valid while rx_strobe is high. The search runs once per reset, so
a new offset trim needs a new reset. The recovery goes idle after 17 strobed zeros, so
every 16-bit word after the preamble 1010 is received.

With duty high the receiver listens in windows. The logic counts a listen period of 256
clocks (128 us) and powers the path for a window of its first 16 clocks. Outside the
windows the detector, baseband and DAC currents are off, the comparator's clock is
gated and only the period counter and the window logic are clocked, while the PCS-ED
core, its reference and the trim code stay as they are. In each window the first 10
decisions are ignored while the path settles, and 3 ones in a row among the last 6 keep
the path on. The word is then received as with duty low, and the receiver goes back to
its windows once the recovery is idle. duty applies the slicing step whatever thr is.
The transmitter must send a carrier burst of at least one period and one window
(272 clocks, 136 us) directly ahead of the preamble, so that the burst covers a whole
window at any phase of the listen period.

## 5. Set-up and tests

The project needs `signoff`, the sign-off command of this machine kind, together with
ngspice 45, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in
`$FLOW_HOME`, KLayout, Magic, Python 3 with NumPy, a Python with the klayout module
(`$PYTHON_EXE`) and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line
is SIGNOFF PASS is signed off. While items stay open in `signoff/pending`, the last
line is SIGNOFF OPEN.

The main job, the 20 mV receiver run at the typical corner, builds the logic and the
layout and prints the decoded bits:

```
make rx20
```

The tests build everything, run `signoff run` whole on each configuration in `signoff/`
(`frowake.toml` for the whole receiver, and `fw_bias.toml`, `fw_bb.toml` and
`fw_cmp.toml` for the drawn blocks), print the open items, run pytest and print the CPU
time of every bench:

```
sh .ci/run
```

`frowake.toml` holds three command benches besides the decks. `python3 -m model.bench`
runs the model's block runs at each corner and prints the model's rows.
`python3 -m frowake.logic` runs the Icarus testbench with the model's decision streams
(`python3 -m model.streams`), and `flow/run.sh` takes frowake_ctrl through the stock
OpenROAD flow and times it at the slow and fast Liberty corners.

The sweeps that are too long for CI are make targets, and doc/verification.rst records
their results: `crossings`, `midamp`, `phases`, `offset-corners`, `rxsearch`, `missrate`,
`clock-range`, which finds the host clock range of the bit recovery from the model's
decisions and the RTL, and `duty`, which runs the duty bench at slow and fast and the
whole carrier burst at its worst phase at tt (`make sweeps` runs them all). `make plots` redraws the datasheet's curves
from the last sign-off run, `make flow` runs the flow alone, `make rules` prints the
project's own measure of LU.b and the wide-metal spacing rules on the drawn blocks, and
`make layout-picture` redraws their pictures in doc/.

## 6. CPU time

Finding R2 of the design review asked for the CPU time of the longest runs. `.ci/run`
adds up ngspice's own analysis time (rusage) for every run of every bench and prints it
with CI's wall time. The following table gives those figures from run N, `.ci/run` in
a fresh clone of commit d86e35f with an empty HOME on an otherwise idle machine of 8
cores (one thread per ngspice run, faults included). The model's runs are its block
runs, 16 at each corner, in the bench and in the copy with the planted threshold fault.

| Bench | Runs | CPU-minutes, all runs | Longest run (s) | Points of the longest run |
|---|---|---|---|---|
| rx20 | 3 | 39.5 | 797 | 207,047 |
| rx300 | 3 | 41.9 | 846 | 208,232 |
| offset | 40 | 80.4 | 153 | 29,103 |
| psr | 18 | 14.9 | 151 | 114,008 |
| startup | 3 | 9.2 | 202 | 29,720 |
| duty and duty_wake | 2 | 15.2 | 552 | 140,659 |
| model (3 clean, 3 with the planted fault) | 96 | 9.8 | 34 | 19,712 |
| sens (frowake.toml, its two bias faults and fw_bias.toml) | 132 | 0.4 | 3.4 | 25 |
| bb_gain and cmp_decide (fw_bb.toml and fw_cmp.toml) | 6 | 0.2 | 4.5 | 4,240 |
| Total | 303 | 211.5 | | |

Run N took 2274 s, of which the spec checks of frowake.toml took 1996 s and its faults
270 s. Run P, `.ci/run` in a fresh clone of commit f201349 on the same idle machine,
after the post scripts, the flow's scripts and the duty sweep were tidied, was green
with every figure of run N (its table of values is identical) and took 2217 s and
204.7 CPU-minutes. That is over CI's budget of 30 minutes on 8 cores and 200 CPU-minutes, and the
overrun stays an open item (section 8). Against run L of the release before, whose
benches took 148.5 CPU-minutes and 1340 s on an idle machine, the duty benches add
15.2 CPU-minutes and the two bias faults' startup runs are gone from the faults. Every
clocked run also costs more per point: rx20's longest run took 797 s against 607 s for
about the same 207k points, and an offset sample 153 s against 89 s. Part of that is
the comparator's clock gate, which every clocked bench now simulates, and part the
machine, on which the model bench's runs, which hold no clock gate, also took 29%
longer. signoff starts the runs of a configuration's own rows after those of the
specification's rows, so the duty runs started 24 minutes into the spec checks and set
the wall time. On a 2-core machine 212 CPU-minutes come to about 106 minutes of
simulation, within CI's limit of 2 hours but with little to spare.

## 7. Layout

fw_bias, fw_bb and fw_cmp are each drawn by one Magic script (`layout/fw_bias.tcl`,
`layout/fw_bb.tcl` and `layout/fw_cmp.tcl`, with the drawing helpers they share in
`layout/draw.tcl`), and `make layout` writes their GDS and extracted netlists under
build/layout. fw_det and the kit's standard cells stay schematics.

In fw_bias, Q1 is the centre unit of a 3 x 3 array of the kit's npn13G2 cells with the
eight Q2 units around it. R1 and R2 alternate over 25 equal rppd segments with a dummy
at each end, so that both share one centroid. The reference, input and dac copies form
one common-centroid row around the dac finger, and the output mirror is two rows of
2 um fingers in which every output has its centroid on the diode's. The sleep switches
of the duty-cycled mode (the pull-up on the output mirror's gate line, the switch in
series with the dac copy and the pull-down on the sink's gate) sit beside the matched
rows, since they carry no matching. The cell measures 299.75 x 111.2 um.

In fw_bb, the input pair is interleaved ABBA over its 16 fingers with a dummy at each
end, and each load is eight rppd segments of 35.4 um interleaved with the other's, with
a dummy segment at each end and the two MIM capacitors side by side. The DAC reference,
the binary cells and the centring and threshold cells are 1 um fingers of one array in
which every finger has its mate at the point reflection through the centre. The
centring and threshold cells have 20 um fingers, so they form a row of their own
through the centre. Each steering pair sits at the foot of its cell's trunk. The cell
measures 310.06 x 144.56 um.

fw_cmp is mirror-symmetric about its axis. The input pair, the regeneration pairs, the
reset switches, the output buffers and the SR latch are mirror images, and each
cross-coupled pair crosses at the axis in two mirrored halves. The input pair is mirrored
(inp on the left, inn on the right), because a common-centroid or interdigitated order
forced crossings that left dp and dn unequal in the extraction. The clock inverter sits
at the row ends and clk_b runs round the cell edges, away from dp and dn. The cell
measures 34.06 x 24.36 um. Every block has substrate and well ties, guard rings and its
ports labelled on Metal3 in the top cell.

![fw_bias layout](doc/fw_bias_layout.png)

![fw_bb layout](doc/fw_bb_layout.png)

![fw_cmp layout](doc/fw_cmp_layout.png)

The pictures are drawn from the built GDS by `frowake.layout_png` (`make
layout-picture`). The checks of the drawn blocks are given in the following table, from
the configurations of run N and `make rules` on commit dc55e88, whose GDS equal this
release's.

| Check | fw_bias | fw_bb | fw_cmp |
|---|---|---|---|
| DRC, the kit's KLayout deck (antenna and density rules not run) | 0 errors | 0 errors | 0 errors |
| LVS, Magic and Netgen | match | match | match |
| LU.b, own script: N+ areas, ties, worst distance to a tie (limit 20 um) | 16, 10, 3.10 um | 0, 2, no N+ outside a well | 9, 1, 3.60 um |
| Wide-metal spacing, own script: wide lines, violations, worst margin | 353, 0, 0.26 um | 633, 0, 0.26 um | 108, 0, 0.12 um |
| The block's own row at tt, slow, fast (extracted, run N) | supply sensitivity 0.095, 0.107, 0.081 (limit 0.3) | differential gain 8.62, 10.62, 6.90 (limits 6.5 to 11.2) | decision time at 1 mV 1.73, 3.23, 1.25 ns (limit 5) |
| Planted layout fault | gate_bar_short, caught by LVS | | |

The gain row holds the baseband's tail at a fixed 4 uA, so it spreads with temperature
more than in the receiver, where the tail follows the PCS-ED, and its limits lie about
5% outside the schematic's corner figures. The decision-time row judges only a run in
which every decision at 1 mV of either sign is right.

Magic's netlist drops the schematic's selft=0 on the npn13G2, gives every rppd body a
net that only capacitors reach, and gives every drawn finger and dummy an instance of
its own (178 MOS instances in fw_bb against the schematic's 27). `frowake.pex` puts
selft=0 back, folds each body's capacitance onto the ends of its segment, merges
parallel fingers into one device with their count as ng and their widths, areas and
perimeters summed, and drops the dummies whose terminals are all on one net. The kit's
mismatch scales with the total gate area, so one draw for the merged device has the
spread of the mean of its fingers. The sign-off configurations simulate that netlist,
which keeps 610.4 fF of the 614.8 fF that Magic extracts from fw_bias, 1503.7 of
1517.7 fF from fw_bb and all 41.7 fF from fw_cmp. The notes on the extracted netlist
and on the parallel fingers in doc/notes/ give the reasons. The run folders of run N
hold the blocks in this form. For example, `spec/offset/tt_sample_1/cells.spice` of the
offset bench holds fw_bias, fw_bb and fw_cmp as written by `frowake.pex` (12 MOS devices, 27 rppd segments and 210 folded capacitors in fw_bias, 27 MOS devices, 18 rppd segments and 260 capacitors in fw_bb, and 25 MOS devices and 81 capacitors in fw_cmp),
so the offset, decode and model rows are figures of the extracted slicer and bias.

## 8. Open items

Everything of the specification that is not met yet, or is left out of a check, is
listed with its reason in `signoff/pending`, which the tests print. Two items are open
figures of this release. CI took 211.5 CPU-minutes and 2274 s in run N, over its budget
of 200 CPU-minutes and 30 minutes on 8 cores (section 6). The duty-cycled mode meets
its 5 uA limit on the transistors, but with the flow's estimate of the gated logic the
average comes to about 5.1 uA, 2% above the mode's goal. One item comes from the
simulator rather than from the circuit: offset sample 15 at slow in the sweep X8 stops
with "timestep too small" while the comparator resolves a near-balanced input, because
ngspice-45 cannot leave the NaN state that a diverged Newton step leaves behind. It is a
'tool:' item, and doc/verification.rst (section 7) traces it and counts every stop met.
The two bias faults, whose startup runs at slow stopped the same way, are now caught by
the sens bench's rows at every corner. The heavy-MSB case of the search stays a listed
miss, and the flow's global density rules, which judge a whole chip with its fill, are
printed apart from the flow's violations. The host clock must stay within 1.990 to
2.055 MHz for every word to be received (section 4.4 of the datasheet). The design
review's findings and the tests that cover them are in `doc/design_review.rst`, and
each design failure met on the way has a note in `doc/notes/`.
