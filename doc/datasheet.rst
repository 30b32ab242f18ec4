.. ==============================================================================
.. datasheet.rst  Frowake wake-up receiver datasheet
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
     - High applies the 2 mV slicing threshold after calibration. thr or duty
       must be high to receive (section 4.3)
   * - duty
     - input
     - CMOS
     - High selects duty-cycled listening after calibration (section 4.5) and
       applies the slicing threshold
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
figure at each corner, with the project's own rows marked own. The figures come from
run N, ``.ci/run`` in a fresh clone of commit d86e35f. In that run fw_bias, fw_bb and
fw_cmp are simulated from their extracted layouts, and fw_det and the standard cells
are schematics, so the receiver's rows are labelled "schematic, bias and slicer
extracted". The bias rows load the extracted fw_bias with fw_det and fw_bb and are
labelled "bias extracted". The model rows come from the model bench, whose block runs
simulate the same netlists at each corner. The logic rows run the RTL in Icarus around
the model's decision streams, and the flow rows time and check the routed logic with
its extracted parasitics. A dash marks a corner at which the row is not judged, and a
stretch or reported row gates nothing.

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
     - schematic, bias and slicer extracted
     - N
   * - Bit errors, 8-bit pattern at 20 mV peak
     - 0
     - 0
     - 0
     - 0
     - schematic, bias and slicer extracted
     - N
   * - Bit errors, 8-bit pattern at 300 mV peak
     - 0
     - 0
     - 0
     - 0
     - schematic, bias and slicer extracted
     - N
   * - Bias output shift, 50 mV peak supply ripple at 1 MHz, 100 MHz and 1 GHz,
       worst (%)
     - -2 to 2
     - 0.085
     - 0.107
     - -0.051
     - bias extracted
     - N
   * - Bias input branch shift, 50 mV peak ripple, worst (%), reported
     - none
     - 0.008
     - 0.020
     - -0.059
     - bias extracted
     - N
   * - Bias output shift, 100 mV peak ripple, worst (%), stretch
     - -2 to 2
     - 0.320
     - 0.837
     - 0.212
     - bias extracted
     - N
   * - Supply sensitivity, largest \|S\| over 1.08 to 1.32 V
     - 0.3
     - 0.095
     - 0.107
     - 0.081
     - bias extracted
     - N
   * - Supply sensitivity, largest \|S\|, worst of 40 mismatch samples
     - 0.3
     - 0.131
     - 0.145
     - 0.110
     - bias extracted
     - N
   * - ib_dac against its design value of 0.570 uA over 1.08 to 1.32 V, worst (%),
       own
     - 10
     - 2.94
     - 4.95
     - 1.84
     - bias extracted
     - N
   * - Offset after calibration at the detector output, magnitude, worst of 40
       samples (mV)
     - 0.5
     - 0.20
     - \-
     - \-
     - schematic, bias and slicer extracted
     - N
   * - Offset before calibration, sigma of 40 samples (mV, resolved to 0.21 mV),
       reported
     - none
     - 0.84
     - \-
     - \-
     - schematic, bias and slicer extracted
     - N
   * - Bias within 1% of its final value, from the supply rise (us)
     - 100
     - 11
     - 11
     - 11
     - schematic, bias and slicer extracted
     - N
   * - Calibration finished, from the supply rise (us)
     - 100
     - 78
     - 78
     - 78
     - schematic, bias and slicer extracted
     - N
   * - Supply current while listening, transistors only (uA)
     - 30
     - 13.6
     - \-
     - \-
     - schematic, bias and slicer extracted
     - N
   * - Duty-cycled mode, average supply current over a listen period, transistors
       only (uA), own; slow and fast from run X12
     - 5
     - 3.83
     - 3.42
     - 4.48
     - schematic, bias and slicer extracted
     - N
   * - Duty-cycled mode, shortest high pulse of the comparator's clock (ns), own;
       slow and fast from run X12
     - at least 200
     - 250
     - 249.9
     - 250
     - schematic, bias and slicer extracted
     - N
   * - Duty-cycled mode, bit errors of a 16-bit word after a burst into a window,
       own; slow and fast from run X12
     - 0
     - 0
     - 0
     - 0
     - schematic, bias and slicer extracted
     - N
   * - Word miss rate over 1e5 words at 20 mV peak, residual offset of 0.5 mV of either sign, noise estimated
     - 1e-3
     - 0
     - 0
     - 0
     - model
     - N
   * - Word miss rate with the burst at a random phase of the listen period, 1e5
       words at 20 mV peak, noise estimated, own
     - 1e-3
     - 0
     - 0
     - 0
     - model
     - N
   * - Model against transistors, baseband output at 20 mV peak, worst point (% of swing)
     - 10
     - 4.3
     - 4.8
     - 3.4
     - model
     - N
   * - Model against transistors, baseband output at 300 mV peak, worst point (% of swing)
     - 10
     - 4.2
     - 4.0
     - 4.5
     - model
     - N
   * - Logic, failed checks of the self-checking bench
     - 0
     - 0
     - \-
     - \-
     - model
     - N
   * - Logic, outputs unknown after reset
     - 0
     - 0
     - \-
     - \-
     - model
     - N
   * - Logic, routing, antenna and DRC violations after the OpenROAD flow
     - 0
     - 0
     - \-
     - \-
     - extracted
     - N
   * - Logic, worst setup and hold slack at the slow Liberty corner, 5% derate (ns)
     - at least 0
     - 0.273
     - \-
     - \-
     - extracted
     - N
   * - Logic, worst setup and hold slack at the fast Liberty corner, 5% derate (ns)
     - at least 0
     - 0.116
     - \-
     - \-
     - extracted
     - N

All 40 offset samples at tt ran to the end, at -0.20 to +0.20 mV with trim codes 30 to
39, and the slicing threshold at the detector output is 1.75 to 2.25 mV. The offset
rows are judged at tt alone. The offset at slow and fast over 40 samples each is given
in the Frowake verification record, section 5.

The listening current holds the transistors alone, because the logic is simulated as
events and draws no supply current. The flow's power report gives the logic 7.37 uW
(6.14 uA) at the typical Liberty corner (1.2 V) and 2 MHz with the path on and the
flow's default switching activity. This is an estimate, and it brings the listening
current to about 19.7 uA against the 30 uA limit. The slack rows are hold slack, and
setup slack is about 149 ns at both corners. The flow's KLayout check also reports 13 global density and coverage items,
which judge a whole chip with its fill and are left out of the violations (section 7).

The decode runs hold the carrier at Qd's base within 5% of its nominal amplitude. The
amplitudes measured in run N are listed in the following table (schematic, since they
measure fw_det).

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
     - 19.93
     - 19.94
     - 19.89
   * - 300 mV run
     - 285 to 315
     - 297.7
     - 298.1
     - 295.6

4. Operation
------------

4.1 Power-up
~~~~~~~~~~~~

The host applies the supply, sinks 1 uA from iref, runs clk and releases rst_n once the
supply is up. rst_n must be released within 34 us of the start of the supply rise,
because cal_done follows the release by 132 cycles (66 us at 2 MHz) and the calibration
must finish within 100 us of the supply rise. The bias needs no start-up circuit,
because every current is mirrored from the host's reference. In the testbenches the
supply rises over 10 us from t = 0 and rst_n is released at 12.25 us.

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
times. thr or duty must be high to receive. With thr high the part slices 2 mV above the
trimmed zero at the detector output. With both low the comparator slices at the trimmed
zero, where the residual offset and the noise decide the decisions without a carrier,
and the receiver loses every bit.

Bits are timed from 0-to-1 changes of rx_data only, because a strong 1 is stretched by
the detector's discharge while the onset of a carrier is seen within 0.6 us at every
amplitude. A change counts once two successive decisions read 1 after at least two that
read 0. It restarts a 3-bit phase count, which otherwise runs freely through long runs
of either level. rx_bit is the majority of the decisions at phases 4 to 6, and
rx_strobe is high for one cycle at phase 6. The recovery goes idle after 17 strobed
zeros, one more than a word can hold after the preamble's last 1, so every 16-bit word
is received.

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

4.4 Host clock
~~~~~~~~~~~~~~

The bit recovery counts eight clock cycles a bit and takes its timing from 0-to-1
changes of rx_data only. A host clock away from 2 MHz therefore moves the strobes
through the bit by eight periods less 4 us at each bit of a free run, the bits from one
0-to-1 change to the next. With any word allowed a free run reaches 18 bits (the
preamble's last 1 and 0, then fifteen zeros and a 1). The host clock must lie in the
range given in the following table for the word to be received with no error at
250 kb/s.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Corner
     - Random words (MHz)
     - Random and long-run words (MHz)
   * - tt
     - 1.970 to 2.140
     - 1.990 to 2.065
   * - slow
     - 1.975 to 2.125
     - 1.990 to 2.055
   * - fast
     - 1.970 to 2.140
     - 1.990 to 2.070
   * - every corner
     - 1.975 to 2.125
     - 1.990 to 2.055

The ranges come from the model's decisions taken at each clock and fed to the RTL in
Icarus at the same clock, in steps of 5 kHz, at 20 and at 300 mV peak (model, run X11 of
the Frowake verification record, section 9). The random words are those of the logic
bench, at 8 clock alignments and 32 random onsets. The long-run words are the 292
words whose longest free run is 13 bits or more, each at the 8 alignments, which fail
first on both sides. A host that may send any word must therefore hold its clock within
1.990 to 2.055 MHz, which is -0.5% to +2.75% of 2 MHz. The slow side is narrow because
the vote of the samples at phases 4 to 6 already lies late in the bit at 2 MHz, at
20 mV most of all, where the onset is seen last. The fast side ends where early strobes
reach the stretched end of a 300 mV 1, which is longest at the slow corner. At 1.8 MHz
every word is lost. The calibration counts cycles, so it still ends 132 cycles after the
release of rst_n.

4.5 Duty-cycled listening
~~~~~~~~~~~~~~~~~~~~~~~~~

With duty high the receiver listens in windows once cal_done is asserted. The logic
counts a listen period of 256 clocks and raises path_en for a window of the first 16
clocks of each period. While path_en is low, the output mirror's gate line of fw_bias
is pulled to vdd, so ib_det, ib_vb and ib_bb stop, and ib_dac is opened by a switch in
series with its copy while the sink's gate is held at vss. The comparator's clock is
held low by a latch-based clock gate of the kit (sg13g2_lgcp_1), which takes path_en
only while clk is low and so passes whole clock pulses. Every flip-flop of the logic but
the duty synchroniser and the two lowest bits of the period count is clocked through
such gates as well. The PCS-ED core, its reference diode, the output mirror's diode and
the trim code stay as they are, so a window needs neither a new search nor the bias
start-up.

In each window the first 10 decisions are ignored while the path settles, and 3 ones in
a row among the last 6 count as a carrier. The path then stays on, and the recovery
starts at once and strobes the burst as ones until the next confirmed 0-to-1 change
times the bits, as in section 4.3. The receiver returns to its windows once the
recovery has gone idle after 17 strobed zeros. duty applies the slicing threshold
whatever thr is, because without it noise and offset alone would read as a carrier in
many windows. The timing is given in the following table in cycles of the 2 MHz clock.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Interval
     - Cycles
   * - Listen period
     - 256 (128 us)
   * - Window, path_en high
     - 16 (8 us)
   * - Decisions ignored at the start of a window
     - 10 (5 us)
   * - Decisions read, of which 3 in a row must be 1
     - 6
   * - Carrier burst ahead of the preamble 1010, at least
     - 272 (136 us)

The transmitter must send the burst directly ahead of the preamble, so that it covers
a whole window at any phase of the listen period. The logic bench sweeps the burst's
start over all 256 clocks of the period and finds the word at every one, and the
model finds none of 1e5 words missed at 20 mV with the burst at a random phase
(section 5.1).

The supply current of the transistors is given in the following table, from the duty
bench with duty set, thr low and no carrier (schematic with fw_bias, fw_bb and fw_cmp
extracted). The average is taken over the whole period from the second window to the
third, and the off state over the last 100 us of that period. The tt figures are those
of the CI run (run N), and the slow and fast figures come from run X12 of the Frowake
verification record (``make duty``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Supply current (uA)
     - tt
     - slow
     - fast
   * - Path off
     - 3.25
     - 2.97
     - 3.75
   * - Average over a listen period, limit 5
     - 3.83
     - 3.42
     - 4.48

The logic is simulated as events and draws nothing from the supply in these runs. The
flow's power report of the gated netlist at the typical Liberty corner (1.2 V) gives it
0.93 uA with the path off, 6.14 uA in a window and 1.26 uA averaged over a period, an
estimate in which each clock gate passes the share of clocks that the logic bench
counts (run N). With the transistors' 3.83 uA the average comes to about 5.1 uA at
tt, 2% above the mode's goal of 5 uA, which stays an open item (section 7).

A second run at tt (duty_wake) sends a burst that opens 0.5 us before the mode's first
window and receives the preamble and the word 0000000000000000 with no bit error (run
N). Its sixteen zeros follow the preamble's last 1 and 0, the longest run that the
recovery must strobe before it goes idle. Run X12 of the Frowake verification record
(``make duty``) wakes the receiver in a window that restarted from sleep, after the
averaged period, with the word 0000000000000001 at slow and fast and at tt on commit
d703459, with no bit error, and sends the whole burst of 136 us at its worst phase,
which leaves two read decisions in one window and wakes in the next. The shortest high
pulse of the comparator's clock, window edges included, is 250 ns at every corner
(limit 200 ns).

5. Characteristic curves
------------------------

The curves are drawn by ``frowake.plots`` (``make plots``) from the run folders of run
N and from the miss-rate sweep X6 (``make missrate``, recorded in the Frowake
verification record, section 8). The pictures in doc/plots are its output.

.. figure:: plots/decode_20mv_tt.png

   Decode of the pattern 10110010 at 20 mV peak (schematic, bias and slicer extracted,
   tt, run N). The detector
   output, the baseband output, the comparator's decisions at each clock edge, and
   rx_strobe with rx_bit are shown over the eight bits.

.. figure:: plots/conversion.png

   Detector output against the carrier at Qd's base at each corner, from the model
   bench's detector block runs and from the model's conversion fitted to them
   (schematic and model, run N).

.. figure:: plots/agreement_tt.png

   Baseband output for a burst of half a bit at 20 and 300 mV peak, transistors
   against the model (schematic with the bias and slicer extracted, and model, tt,
   run N).

.. figure:: plots/missrate.png

   Word miss rate of the model against the carrier at Qd's base at the fast corner,
   where the detector's signal is smallest against the threshold, over 1e5 words a
   point with a residual offset of 0.5 mV of either sign (model, run X6). The rate
   falls through 1e-3 between 18 and 19 mV.

.. figure:: plots/offset_tt.png

   Offset at the detector output before and after calibration over 40 mismatch samples
   (schematic, bias and slicer extracted, tt, run N). The offset before calibration is
   resolved to the coarse
   ramp's 0.21 mV a decision, and the offset after it to the fine ramps' 0.1 mV.

.. figure:: plots/sensitivity.png

   Largest \|S\| of the three bias outputs against supply at each corner, with the 40
   mismatch samples of each corner in light lines (bias extracted, run N).

.. figure:: plots/supply_injection.png

   Shift of the worst bias output against the frequency of a 50 mV and a 100 mV peak
   supply ripple at each corner (bias extracted, run N).

.. figure:: plots/duty_current_tt.png

   Supply current of the transistors over one listen period with duty set and no
   carrier, and the detector and baseband outputs as the window opens (schematic with
   fw_bias, fw_bb and fw_cmp extracted, tt, run N). The dotted line marks the first
   decision that a window reads.

5.1 Receiver model
~~~~~~~~~~~~~~~~~~

The model (model/receiver.py) computes each stage from its equation with parameters
taken from block runs at the same corner. The detector follows n VT ln I0(Vp/(n VT))
with its follower, Ce, Rf and Cf, and discharges at the sink current once the follower
is cut off. The baseband integrates the current that its pair and DAC deliver into
the outputs, taken over input and output from a two-dimensional .dc sweep, so that it
follows the pair's clipping at large inputs. The residual offset and the threshold
come from a static repeat of the offset search on the baseband, and the comparator
decides the sign at each clock with Gaussian noise added, whose estimate is described
below. The logic's bit recovery is repeated with the RTL's rules, and the logic bench
checks the RTL against it on the same decision streams.

The parameters at each corner are given in the following table (model, run N, whose
block runs simulate fw_bias, fw_bb and fw_cmp from their layouts).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Parameter
     - tt
     - slow
     - fast
   * - Detector ideality n and carrier efficiency
     - 1.033, 0.986
     - 1.032, 0.986
     - 1.047, 0.990
   * - Detector output at 20 mV peak (mV)
     - 3.52
     - 3.98
     - 3.09
   * - Detector sink current (uA)
     - 1.01
     - 0.82
     - 1.22
   * - Ce, Cf (pF) and Rf (kOhm)
     - 0.51, 1.02, 70.0
     - 0.56, 1.12, 76.6
     - 0.46, 0.92, 63.5
   * - Baseband gain and pole (MHz)
     - 8.41, 0.97
     - 8.41, 0.82
     - 7.99, 1.05
   * - Trim code, residual offset (mV) and threshold (mV) of the calibrated baseband
     - 34, 0.21, 1.89
     - 34, 0.21, 1.99
     - 34, 0.20, 1.78
   * - Comparator integration window T (ns)
     - 0.173
     - 0.292
     - 0.127
   * - Comparator input noise density at 100 MHz, estimate (nV/rtHz)
     - 12.7
     - 13.2
     - 12.7
   * - Comparator input noise over T, estimate (mV rms)
     - 0.63
     - 0.52
     - 0.71
   * - Noise at the detector output, estimate (uV rms)
     - 104
     - 90
     - 119
   * - Word miss rate over 1e5 words at 20 mV peak, noise estimated
     - 0
     - 0
     - 0

The noise is an estimate, because ngspice's devices are silent in transient and it has
no periodic noise analysis. The share of detector and baseband is their output noise
from .noise, integrated from 100 Hz to 10 GHz. The comparator's share comes from a
block run of the comparator at the same corner. Its input-referred density is taken
from .noise with the clock high, the inputs at the baseband's output common mode and
the integrating nodes dp and dn held at vdd/4, where the input pair is saturated and
the latch is still off. The density is weighted by sinc^2(pi f T) of the comparator's
integration window T, which is a noise bandwidth of 1/(2T) for white noise. T is
measured in a transient of the same comparator, driven by the host clock through the
kit's buffer, from dp and dn leaving reset to the latch outputs reaching a quarter of
the supply, where the latch's NMOS pair turns on. Timed from the clock's edge, T would
also hold the delay of the comparator's own clock inverter, in which nothing is
integrated, and the estimate would fall by about 40%. Flicker noise is integrated from
100 Hz like the rest, so it counts as fresh at every decision, although over a word it
acts more like a slow offset. The part below 1 MHz, mostly flicker noise, is 0.07 to
0.10 mV of the comparator's figure.

Run X7 (commit c2b19e1) made the same estimate with the comparator as a schematic and
gave T of 0.159, 0.269 and 0.114 ns and 0.64, 0.53 and 0.73 mV rms. The 0.5 mV rms that
the model assumed before was up to 30% low.

The miss rate is run with the residual at 0.5 mV, the offset row's limit, of either
sign, and the worse of the two is given. At 20 mV the fast corner leaves 0.81 mV
(3.09 mV of signal less 1.78 mV of threshold and 0.50 mV of offset), or 6.8 times the
noise estimate, between the signal and the slicing point, so no word of 1e5 is missed
at any corner. The sweep X6, made with the earlier noise estimate, puts the 1e-3 point
between 18 and 19 mV at the fast corner. The words are drawn from all 65,536, because
the recovery goes idle only after 17 strobed zeros.

For duty-cycled listening the model repeats the logic's listen period of 256 clocks, its
window of 16, the 10 decisions it ignores and the 3 ones in a row it needs among the
last 6, and sends each word after a burst of 272 clocks that opens at a random phase of
the period, uniform over its clocks and within a clock. It treats the path as settled
from the window's 11th decision, which the duty bench shows with 1.4 us to spare
(section 4.5). The miss rate counts a word as received when the strobes hold the
preamble's last 1 and 0 and then the word exactly. Over 1e5 words at 20 mV no word is
missed at any corner (model, run N). A scratch run of the model at tt, not kept, gave
2.3e-3 at 18 mV both with and without duty cycling.

6. Layout
---------

fw_bias, fw_bb and fw_cmp are drawn by one Magic script each and simulated from their
extracted netlists in every bench. fw_det and the kit's standard cells are schematics.

In fw_bias, the PCS-ED with its output mirrors, Q1 is the centre unit of a 3 x 3 array
of the kit's npn13G2 cells with the eight Q2 units around it. R1 and R2 alternate over
25 equal rppd segments with a dummy at each end, so both share one centroid. The
mirrors are common-centroid rows. The sleep switches of the duty-cycled mode sit beside
the matched rows. The cell measures 299.75 x 111.2 um.

In fw_bb, the input pair is interleaved ABBA with dummies, and the two loads are
interleaved segments of 35.4 um with a dummy at each end and their MIM capacitors side
by side. The DAC reference, the binary cells and the centring and threshold cells are
1 um fingers of one array that is point-symmetric about its centre, with dummies at the
row ends. The centring and threshold cells, whose fingers are 20 um long, form the
array's centre row. Each steering pair sits next to its cell's trunk. The cell measures
310.06 x 144.56 um.

fw_cmp is mirror-symmetric about its axis, with the input pair, the regeneration pairs,
the reset switches, the buffers and the SR latch as mirror images. The clock inverter
sits at the row ends, and clk_b runs round the cell edges away from dp and dn. The cell
measures 34.06 x 24.36 um. Every block has substrate and well ties, guard rings and
labelled Metal3 ports.

.. figure:: fw_bias_layout.png

   fw_bias layout, drawn from the built GDS by ``frowake.layout_png``.

.. figure:: fw_bb_layout.png

   fw_bb layout.

.. figure:: fw_cmp_layout.png

   fw_cmp layout.

The checks of the drawn blocks are given in the following table, from the
configurations of run N and ``make rules`` (commit dc55e88, whose GDS equal this
release's).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Check
     - fw_bias
     - fw_bb
     - fw_cmp
   * - DRC, the kit's KLayout deck (antenna and density rules not run)
     - 0 errors
     - 0 errors
     - 0 errors
   * - LVS, Magic and Netgen
     - match
     - match
     - match
   * - LU.b, own script (N+ areas, ties, worst distance to a tie, limit 20 um)
     - 16, 10, 3.10 um
     - no N+ outside a well, 2 ties
     - 9, 1, 3.60 um
   * - Wide-metal spacing, own script (wide lines, violations, worst margin)
     - 353, 0, 0.26 um
     - 633, 0, 0.26 um
     - 108, 0, 0.12 um
   * - The block's own row at tt, slow and fast (extracted, run N)
     - supply sensitivity 0.095, 0.107, 0.081 (limit 0.3)
     - gain 8.62, 10.62, 6.90 (limits 6.5 to 11.2)
     - decision time at 1 mV 1.73, 3.23, 1.25 ns (limit 5)

7. Open items
-------------

The items below are not met yet or are left out of a check. They are listed with their
reasons in the project's pending list, which every CI run prints.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Item
     - State
   * - Offset sample 15 at slow, sweep X8
     - Stops with "timestep too small" 4.2 ns after a rising clock edge, while the
       comparator resolves a near-balanced input on the fine ramp. ngspice-45 cannot
       leave the NaN state that the diverged Newton step leaves, and nothing in the
       bench or the circuit was found at fault. The 79 other samples at slow and fast
       lie within 0.30 mV.
   * - Heavy MSB
     - With an MSB 30% heavier than nominal the binary search cannot reach offsets of
       32.1 to 41.6 codes. The logic bench prints it and no row judges it.
   * - Density rules of the flow
     - The flow's KLayout check reports 13 global density and coverage items, which
       judge a whole chip with its fill. The flow bench prints them apart from its
       violations.
   * - Average current with the logic, duty-cycled mode
     - The transistors meet the 5 uA limit (3.83 uA at tt). With the flow's estimate
       of the logic, 1.26 uA averaged over a listen period, the sum is about 5.1 uA,
       2% above the mode's goal of 5 uA.
   * - CI's budget
     - Run N took 211.5 CPU-minutes of ngspice and 2274 s on 8 cores, over the budget of
       200 CPU-minutes and 30 minutes. The README, section 6, gives the runs.
