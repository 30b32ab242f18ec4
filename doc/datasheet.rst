.. ==============================================================================
.. datasheet.rst  Frowake datasheet, first cut
.. ==============================================================================

Frowake wake-up receiver front end
==================================

Frowake is an always-on receiver front end for on-off-keyed wake-up signals, built on
IHP SG13G2. It slices 250 kb/s data on a 200 MHz carrier of 20 to 300 mV peak at the
detector (23.5 dB) and hands the recovered bits to the host, which matches the 16-bit
wake-up word. An npn13G2 square-law detector and its matched replica feed a resistively
loaded PMOS pair, and a StrongARM comparator slices the pair's output eight times per
bit at the 2 MHz host clock. The offset of the pair and the comparator is trimmed once
at power-up by a 6-bit current DAC in the pair's loads, under control of the on-chip
logic. Every bias current derives from the host's 1 uA reference through a Nagata
peaking current source with emitter degeneration (PCS-ED), so that RF from the patch's
own transmitter on the supply does not move the bias. The part runs from a single
supply of 1.08 to 1.32 V over -10 to 70 C.

1. Block diagram
----------------

The signal and bias paths are shown below. Names in brackets are SPICE subcircuits, and
frowake_ctrl is the SystemVerilog logic.

::

   rf_in ── switch ── Cc ── Qd ── Ce ── Rf/Cf ── det ─┐                          clk
                    [fw_det]  Qr (replica) ──── ref ──┤                           │
                                            ┌─────────┴────┐  out_p/n  ┌─────────┴┐ cmp ┌──────────────┐
                                            │ PMOS pair,   ├──────────►│ StrongARM├────►│ frowake_ctrl │─► rx_bit, rx_strobe
                                            │ R loads, DAC │  [fw_bb]  │ [fw_cmp] │     │ search, rx   │─► rx_data, cal_done
                                            └──▲────▲──▲───┘           └──────────┘     └──────┬───────┘
                                               │    │  └────── trim[5:0], ctr_en, thr_en, rf_en ┘
   iref ── PMOS mirror ─┬─ PCS-ED ── output mirrors ── ib_det, ib_vb (detector), ib_bb (tail)
          [fw_bias]     └─ ib_dac (DAC and threshold cells)

The analog top fw_afe contains fw_bias, the detector, the baseband, the comparator,
20 pF of supply decoupling and the kit's standard cells that buffer every digital net
between the analog blocks and the logic. The input switch keeps rf_in away from the
detector until cal_done is asserted, so a carrier present during the offset search is
not trimmed out as offset.

2. Pins
-------

The pins of fw_afe with the logic attached are listed in the following table. The
core_* nets join fw_afe to frowake_ctrl on chip and are not pins of the part.

.. list-table::
   :header-rows: 1
   :widths: 18 12 22 48

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - Single supply of the analog blocks and the logic
   * - rf_in
     - input
     - 20 to 300 mV peak
     - Carrier from the off-chip antenna match, AC-coupled on chip
   * - iref
     - input
     - about 0.5 V below vdd
     - Bias reference, the host sinks 1 uA from this pin
   * - clk
     - input
     - CMOS
     - 2 MHz host clock, the comparator evaluates while it is high
   * - rst_n
     - input
     - CMOS
     - Reset, active low, whose release starts the calibration
   * - thr
     - input
     - CMOS
     - High applies the 2 mV slicing threshold after calibration
   * - rx_data
     - output
     - CMOS
     - Comparator decision, one per clock cycle
   * - rx_bit
     - output
     - CMOS
     - Recovered bit, valid while rx_strobe is high
   * - rx_strobe
     - output
     - CMOS
     - One-cycle strobe at mid-bit
   * - cal_done
     - output
     - CMOS
     - Offset search finished and rf_in connected to the detector
   * - trim[5:0]
     - output
     - CMOS
     - DAC code found by the offset search

3. Electrical characteristics
-----------------------------

The corners at which the part is characterised are listed in the following table.
Passives and bipolars follow the transistors at slow and fast.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives and HBT
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - slow
     - ss
     - 1.08
     - -10
     - wcs
   * - fast
     - ff
     - 1.32
     - 70
     - bcs

Each row of the specification is given in the table below with its limit and its
figure at each corner. The figures come from run B, ``signoff run
signoff/frowake.toml`` on commit 750badd. In that run fw_det, fw_bb, fw_cmp and the
standard cells are schematics with estimated wire loads and fw_bias is extracted from
its layout. The bias rows are labelled extracted and the others schematic. A dash
marks a corner at which the row is not judged, and a stretch or reported row gates
nothing. The rows of the model, the logic and the flow are not yet run.

.. list-table::
   :header-rows: 1
   :widths: 34 11 9 9 9 14 6

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Label
     - Run
   * - Bit errors, 8-bit pattern at 20 mV peak, typical corner alone
     - 0
     - 0
     - \-
     - \-
     - schematic
     - B
   * - Bit errors, 8-bit pattern at 20 mV peak
     - 0
     - 0
     - 0
     - 0
     - schematic
     - B
   * - Bit errors, 8-bit pattern at 300 mV peak
     - 0
     - 0
     - 0
     - 0
     - schematic
     - B
   * - Bias output shift, 50 mV peak supply ripple at 1 MHz, 100 MHz and 1 GHz,
       worst (%)
     - -2 to 2
     - 0.080
     - -0.101
     - -0.051
     - extracted
     - B
   * - Bias input branch shift, 50 mV peak ripple, worst (%), reported
     - none
     - 0.009
     - 0.010
     - -0.064
     - extracted
     - B
   * - Bias output shift, 100 mV peak ripple, worst (%), stretch
     - -2 to 2
     - 0.307
     - 0.826
     - 0.204
     - extracted
     - B
   * - Supply sensitivity, largest \|S\| over 1.08 to 1.32 V
     - 0.3
     - 0.095
     - 0.107
     - 0.081
     - extracted
     - B
   * - Supply sensitivity, largest \|S\|, worst of 40 mismatch samples
     - 0.3
     - 0.123
     - 0.137
     - 0.104
     - extracted
     - B
   * - Offset after calibration at the detector output, magnitude, worst of 40
       samples (mV)
     - 0.5
     - 0.30 (38 samples)
     - \-
     - \-
     - schematic
     - B
   * - Offset before calibration, sigma of 40 samples (mV), reported
     - none
     - 0.78 (38 samples)
     - \-
     - \-
     - schematic
     - B
   * - Bias within 1% of its final value, from the supply rise (us)
     - 100
     - 11
     - 11
     - 11
     - schematic
     - B
   * - Calibration finished, from the supply rise (us)
     - 100
     - 78
     - 78
     - 78
     - schematic
     - B
   * - Supply current while listening, transistors only (uA)
     - 30
     - 13.5
     - \-
     - \-
     - schematic
     - B
   * - Word miss rate over 1e5 words at 20 mV peak, noise estimated
     - 1e-3
     - not yet run
     - not yet run
     - not yet run
     - model
     -
   * - Model against transistors, baseband output at 20 mV peak (%)
     - 10
     - not yet run
     - not yet run
     - not yet run
     - model
     -
   * - Model against transistors, baseband output at 300 mV peak (%)
     - 10
     - not yet run
     - not yet run
     - not yet run
     - model
     -
   * - Logic, failed checks of the self-checking bench
     - 0
     - not yet run
     - \-
     - \-
     - RTL
     -
   * - Logic, outputs unknown after reset
     - 0
     - not yet run
     - \-
     - \-
     - RTL
     -
   * - Logic, violations after the OpenROAD flow
     - 0
     - not yet run
     - \-
     - \-
     - routed
     -
   * - Logic, worst slack at the slow Liberty corner, 5% derate (ns)
     - at least 0
     - not yet run
     - \-
     - \-
     - routed
     -
   * - Logic, worst slack at the fast Liberty corner, 5% derate (ns)
     - at least 0
     - not yet run
     - \-
     - \-
     - routed
     -

Of the 40 offset samples at tt, samples 14 and 27 stopped with "timestep too small" at
a clock edge, so the two offset rows hold the 38 that finished and stay open (section
7). The offset rows are judged at tt alone. The offset at slow and fast over 40 samples
each, with the same kind of stops, is given in the Frowake verification record,
section 5. The listening current holds the transistors alone, because the logic is
simulated as events and draws no supply current. Its share will be estimated from the
flow's power report.

The decode runs hold the carrier at Qd's base within 5% of its nominal amplitude. The
amplitudes measured in run B are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Carrier at Qd's base (mV peak)
     - Limit
     - tt
     - slow
     - fast
   * - 20 mV run
     - 19 to 21
     - 19.99
     - 20.00
     - 19.96
   * - 300 mV run
     - 285 to 315
     - 298.6
     - 298.9
     - 296.6

4. Operation
------------

4.1 Power-up
~~~~~~~~~~~~

The host applies the supply, sinks 1 uA from iref, runs clk and releases rst_n once the
supply is up. The bias needs no start-up circuit, because every current is mirrored
from the host's reference. In the testbenches the supply rises over 10 us from t = 0
and rst_n is released at 12.25 us.

4.2 Calibration
~~~~~~~~~~~~~~~

After the release of rst_n the logic waits 64 clock cycles for the bias to settle. It
then decides trim bits 5 to 0 in turn. Each bit is set on trial, 4 cycles are left for
the baseband to settle, and the majority of the next 7 comparator decisions keeps or
clears it. During the search rf_in is disconnected and the centring cell of half a code
sits in the p-side load. At the end of the search cal_done is asserted, rf_in is
connected, the centring cell moves, and the threshold cell follows thr. The search runs
once per reset, so a new trim needs a new reset.

4.3 Reception
~~~~~~~~~~~~~

The comparator evaluates on every rising edge of clk, so a bit of 4 us is sampled eight
times. With thr high the part slices 2 mV above the trimmed zero at the detector output.
Bits are timed from 0-to-1 changes of rx_data only, because a strong 1 is stretched by
the detector's discharge while the onset of a carrier is seen within 0.6 us at every
amplitude. A change counts once two successive decisions read 1 after at least two that
read 0. It restarts a 3-bit phase count, which otherwise runs freely through long runs
of either level. rx_bit is the majority of the decisions at phases 4 to 6, and
rx_strobe is high for one cycle at phase 6.

The timing of normal operation is given in the following table in cycles of the 2 MHz
clock. The times at which the bias settles and the calibration finishes, counted from
the supply rise, are rows of section 3.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Interval
     - Cycles
   * - Reset synchroniser after the release of rst_n
     - 2
   * - Bias wait
     - 64
   * - Offset search, 6 bits of 4 settling cycles and 7 decisions
     - 66
   * - Release of rst_n to cal_done
     - 132 (66 us)
   * - Bit period
     - 8 (4 us)
   * - rx_strobe pulse
     - 1

5. Characteristic curves
------------------------

The curves are drawn by ``frowake.plots`` (``make plots``) from the run folders of a
sign-off run, and the pictures in doc/plots are its output. Those below come from the
``signoff sim`` runs of ``signoff/frowake.toml`` listed in the following table. Their
circuits and benches are those of run B, with the decode waveforms added to the rx20
deck. Runs P2 and P3 give the same offset and supply figures as run B.

.. list-table::
   :header-rows: 1
   :widths: 10 50 14 26

   * - Run
     - Benches and corners
     - Commit
     - Curves
   * - P1
     - rx20 at tt
     - 9a14a77
     - decode
   * - P2
     - offset at tt, 40 samples
     - 9a14a77
     - offset
   * - P3
     - sens and psr at tt, slow and fast, sens with 40 samples at each
     - 55875cc
     - supply sensitivity, supply injection

.. figure:: plots/decode_20mv_tt.png

   Decode of the pattern 10110010 at 20 mV peak (schematic, tt, run P1). The detector
   output, the baseband output, the comparator's decisions at each clock edge, and
   rx_strobe with rx_bit are shown over the eight bits.

.. figure:: plots/offset_tt.png

   Offset at the detector output before and after calibration over 40 mismatch samples
   (schematic, tt, run P2). Samples 14 and 27 stopped with "timestep too small" at 71
   and 27 us and are marked at zero.

.. figure:: plots/sensitivity.png

   Largest \|S\| of the three bias outputs against supply at each corner, with the 40
   mismatch samples of each corner in light lines (extracted, run P3).

.. figure:: plots/supply_injection.png

   Shift of the worst bias output against the frequency of a 50 mV and a 100 mV peak
   supply ripple at each corner (extracted, run P3).

The detector's conversion, the model's baseband output against the transistors at
20 and 300 mV, and the word miss rate against amplitude are drawn by the same script
from the model bench, which is not built yet (section 7).

6. Layout
---------

fw_bias, the PCS-ED with its output mirrors, is drawn by a Magic script and simulated
from its extracted netlist in every bench. Q1 is the centre unit of a 3 x 3 array of
the kit's npn13G2 cells with the eight Q2 units around it. R1 and R2 alternate over 25
equal rppd segments with a dummy at each end, so both share one centroid. The mirrors
are common-centroid rows, and substrate and well rings, MIM capacitors and labelled
Metal3 ports complete the cell of 299.75 x 111.2 um (33,332 um2). The other blocks are
schematics with estimated wire loads.

.. figure:: fw_bias_layout.png

   fw_bias layout, drawn from the built GDS by ``frowake.layout_png``.

The checks of the drawn cell are given in the following table, from ``signoff run
signoff/fw_bias.toml`` and ``make rules`` on commit 750badd.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - 0 errors (antenna and density rules not run)
   * - LVS, Magic and Netgen
     - match
   * - LU.b, own script (N+ areas, ties, worst distance to a tie)
     - 15, 10, 3.10 um (limit 20 um)
   * - Wide-metal spacing, own script (wide lines, violations, worst margin)
     - 334, 0, 0.26 um

7. Open items
-------------

The items below are not built or not met yet. They are listed with their reasons in the
project's pending list, which every CI run prints.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Item
     - State
   * - Offset after calibration
     - Samples 14 and 27 at tt stop with "timestep too small" at a clock edge, naming
       a Q2 unit of fw_bias, so the row has no figure for them. The 38 that finish lie
       at -0.30 to +0.21 mV.
   * - Model bench
     - Not built. The word miss rate over 1e5 words at 20 mV and the model's agreement
       with the transistors at 20 and 300 mV have no figure, and the conversion,
       agreement and miss-rate curves are not drawn.
   * - Logic bench
     - Not built as a sign-off command bench. The Icarus bench under pytest reports no
       failed check and no unknown output after reset.
   * - Flow bench
     - Not built. Violations, slack at slow and fast with a 5% derate, and the logic's
       power estimate have no figure.
   * - Planted faults
     - The circuit fault that must move a figure of the model and the fault in
       frowake_ctrl are not planted. The planted dac_sink_diode fault is caught at tt
       and fast, but its startup run at slow stops with "timestep too small".
   * - Open reference mirror gate
     - Not planted, because its startup run stops with "timestep too small" instead of
       failing the bias settling row.
