.. ==============================================================================
.. design_review.rst  Plan review findings and their tests
.. ==============================================================================

Frowake design review
=====================

1. Findings
-----------

The plan was reviewed before design work by reviewers who read only the
requirements and the plan. A second review of the plan added cases S1 and S2,
a review of the first cut, by reading its netlists, decks and a CI run, added
F1 to F5, and a review of the duty-cycled listening mode added D1 to D4.
Each finding is listed below with its failing case, its severity, the fix and
the test or run that covers it. Run G was the sign-off run of an earlier
release, run K a CI run of the release before this one, and run N is the CI run
of the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A 300 mV 1 is stretched by the slow discharge of Ce and Cf, so a lone 0
       lasts only 3 to 5 samples and a recovery that restarts its phase on
       every change decodes the pattern with 6 or 7 errors.
     - serious
     - Bits are timed from confirmed 0-to-1 changes only, rx_bit is the
       majority of phases 4 to 6 and the strobe is at phase 6. The sinks are
       1.0 uA with Ce + Cf of 1.5 pF.
     - decode_300mv at three corners. Icarus recovery group: a 1 of 6.4 us, a
       lone 0 of 1.55 us and a 00 of 5.6 us at all 8 clock alignments. Outside
       CI: rx300 with the data start over 8 clock phases at slow (make phases)
       and decoding at 50, 100 and 200 mV at slow (make midamp), recorded in
       doc/verification.rst, all with no bit error. det - ref takes 1.25 us at
       slow to fall below 1 mV after a 300 mV burst, against the 1.0 us set
       here, and the decoding holds regardless. The model discharges Ce and Cf
       at the slew of its detector block run, and model_agreement_300mv holds
       its fall against the transistors at three corners (model bench).
   * - R2
     - rx20 at the slow corner with a step limit tied to the carrier needs
       about 650k points and reaches the 30-minute time-out, and CI exceeds
       its budget.
     - serious
     - The carrier is exactly zero outside the 1 bits, each DAC cell is one
       kit device, the offset ramps are short.
     - .ci/run prints the ngspice CPU time of every bench, summed from
       rusage, with CI's wall time. The README's CPU table gives points and
       CPU seconds of each bench's longest run.
   * - R3
     - The search ends 0 to 1 code from the null, so the residual offset
       nearly fills the 0.5 mV limit.
     - moderate
     - A half-code centring cell is held on one side during the search and
       moved at cal_done. The trim resets to 100000.
     - offset_trimmed over 40 samples. Icarus search group: comparator offset
       swept over the code range in 0.1-code steps, and the 30% heavy MSB,
       which stays a listed miss.
   * - R4
     - With iref open the start-up rows pass on a dead front end.
     - moderate
     - bias_settle_us and cal_done_us print a failing value with the reason
       when a bias output ends more than 30% from its corner value or the
       search ends on a rail code.
     - Measurement tests with a flat zero trace, a trace at 10% and the rail
       codes. The planted faults are aimed at the sens bench, a .dc sweep of
       fw_bias under its loads that clocks no latch, because their startup
       runs at slow stopped in a balanced latch decision (run K, recorded in
       doc/verification.rst, section 7). dac_sink_diode (the dac sink's
       output fingers on the diode's drain bus) fails dac_reference_current,
       the row of ib_dac against its design value over the supply, and
       reference_gate_open (the reference mirror's gates on a net of their
       own) fails supply_sensitivity, at every corner (run N). A dead output
       makes the sens bench print failing figures with the reason.
   * - R5
     - Supply ripple at 1 GHz reaches Q2's Vbe through its collector-base
       capacitance and rectifies to +1% at 50 mV and +4% at 100 mV.
     - moderate
     - Node Y carries 0.6 pF of MIM to VSS, and the input and output branches
       are reported apart.
     - supply_injection and its 100 mV stretch row on the extracted fw_bias
       at three corners, printing core_shift_pct, in_shift_pct and
       out_shift_pct.
   * - R6
     - A gains-only model cannot follow the clipped baseband at 300 mV.
     - moderate
     - The model takes the baseband's output current over input and output
       from a two-dimensional .dc sweep, because at 300 mV the conducting
       device is squeezed into its linear region and a transfer with one pole
       falls too slowly (doc/notes).
     - model_agreement_300mv at three corners (model bench, run G).
   * - R7
     - The logic runs as events, so idd_listen_ua holds the transistors alone.
     - moderate
     - The figure is labelled as the transistors' current, and the logic's
       share comes from the flow's power report as an estimate.
     - startup bench (label). The flow bench prints the logic's power at 2 MHz
       from the flow's power report as an estimate, and the README and the
       datasheet add it to idd_listen_ua (run G).
   * - S1
     - A carrier present while the offset search runs is nulled as offset,
       which leaves the receiver deaf to 20 mV until the next reset.
     - serious
     - rf_in is isolated ahead of Cc by a series switch and a shunt to VSS
       until cal_done (rf_en).
     - rxsearch: a 300 mV carrier through the search, then the 20 mV
       pattern, at three corners outside CI (make rxsearch), recorded in
       doc/verification.rst.
   * - S2
     - If phase 0 is not the second 1 sample, a weak 1 at the fast corner
       decodes as 0 at about half of the clock phases.
     - moderate
     - Phase 0 is the cycle in which rx_data holds the second 1 sample.
     - Icarus weak-1 group: carrier onset swept over a clock period in 16
       steps. The model bench draws the onset at random within a clock period
       for each of its 1e5 words (word_miss_rate), and the logic bench feeds
       the RTL the model's decisions at 8 clock alignments and at random
       onsets, at 20 and 300 mV (logic_bench, run G).
   * - F1
     - 23 of 40 offset samples, and rx300 at a crossing, stop with timestep too
       small at clock edges, so the offset row has no figure.
     - serious
     - The cause was the host clock's PULSE source, which lost the breakpoint
       at the end of about one rising edge in five, so one long step spanned
       the edge and Newton diverged to a NaN that ngspice-45 cannot leave.
       The host clock is a repeating PWL with a corner at the start, middle
       and end of each edge, and the clocked benches run with gear. The
       slower comparator edges, selft=0 on the extracted npn13G2 and the
       folded resistor bodies are kept.
     - offset_trimmed over 40 samples at tt with the slicer extracted, and
       every clocked row of run K. doc/verification.rst (section 7) counts
       the stops of run K and of X8 to X10. One stop remains (X8, slow
       sample 15, in a latch decision), listed as a 'tool:' item.
   * - F2
     - rx20 ended at 128.7 us only to miss such a stop.
     - moderate
     - rx20 ends at 134 us like rx300.
     - decode_tt and decode_20mv.
   * - F3
     - The offset and startup decks rebuild fw_afe's wiring by hand.
     - moderate
     - fw_afe holds fw_bias and fw_core, and fw_core holds fw_det and
       fw_slicer. The startup deck places fw_core behind ammeters on the bias
       outputs, and the offset deck places fw_slicer.
     - Every clocked bench.
   * - F4
     - CI took 152 CPU-minutes with no layout, model or fault yet, against a
       later machine of 2 cores.
     - moderate
     - The clocked benches keep ngspice's default trtol of 7, which XSPICE
       had lowered to 1, and the offset run is shorter.
     - .ci/run prints the CPU-minutes of each bench and CI's wall time
       (budget 30 minutes on 8 cores and 200 CPU-minutes). An idle run took
       161.6 CPU-minutes and 1402 s.
   * - F5
     - The 17 offset samples that finished were all positive (mean
       +0.15 mV).
     - moderate
     - The offset is the mean of the turning points on a rising and a
       falling ramp.
     - offset_trimmed, and the offset sign over 40 samples in
       doc/verification.rst.
   * - D1
     - With duty set and the path off, ib_dac still runs, because it is a
       copy of the reference diode, whose gate line must stay on to feed
       node x. The off state draws 3.6 uA.
     - serious
     - ib_dac has a PMOS switch in series with its copy and an NMOS that
       holds the sink's gate at VSS behind it. The outputs ib_det, ib_vb and
       ib_bb stop by a PMOS that pulls the output mirror's gate line to VDD,
       while Q2 keeps its current.
     - duty bench at tt (run N): duty_off_current printed beside
       duty_current. Slow and fast outside CI (make duty, run X12).
   * - D2
     - The idle logic keeps its clock, about 2 uA in the off state, and an
       AND of the comparator's clock with a flip-flop's output leaves a runt
       pulse at a window's last edge.
     - serious
     - Every flip-flop but the listen schedule and the two synchronisers is
       clocked through the kit's sg13g2_lgcp_1, and the comparator's clock
       through a second one in fw_afe.
     - duty_comparator_clock (shortest high pulse of the gated clock, run N).
       The flow bench prints the logic's current with the path off from the
       power report of the gated netlist (duty_logic_current, an estimate).
   * - D3
     - A wake-up with the 136 us burst at 200 MHz costs 35 to 55
       CPU-minutes, which breaks CI's budget.
     - serious
     - CI runs the average current over a whole period with no carrier, and a
       wake-up with a short burst that starts 0.5 us before the mode's first
       window, as two runs at tt side by side. The burst's start is swept
       over all 256 clocks of the period in the Icarus bench. A wake-up in a
       window restarted from sleep at slow and fast and the whole burst at
       its worst phase are make targets.
     - .ci/run's CPU total (run N). make duty (run X12) and the logic
       bench's burst group, recorded in doc/verification.rst.
   * - D4
     - With no threshold the window's decisions read 1 on noise and offset in
       a third of all windows, so the path would rarely sleep.
     - moderate
     - duty applies the slicing threshold whatever thr is.
     - The Icarus group with duty set and thr low (thr_en must be high), and
       the duty bench with thr held low and no carrier (run N).
   * - W1
     - The recovery went idle after eight strobed zeros, so a word with a
       longer run of zeros was lost, and the duty-cycled mode's return to
       its windows follows the same rule.
     - moderate
     - The recovery goes idle after 17 strobed zeros, one more than a word
       can hold after the preamble's last 1.
     - Icarus words group: every run of zeros and of ones from 1 to 16
       within a word, at 8 clock alignments. The duty_wake bench's word
       0000000000000000 (run N) and duty_full's 0000000000000001 at slow and
       fast (make duty, run X12). The host clock range found again over every
       word (make clock-range, run X11).
   * - U1
     - With thr and duty low every bit is lost. Releasing rst_n after 34 us
       misses the calibration row.
     - moderate
     - Stated as conditions of use.
     - rx20 at tt with thr low on 50c491f (schematic, bias and slicer
       extracted): no strobe.
