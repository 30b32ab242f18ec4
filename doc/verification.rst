.. ==============================================================================
.. verification.rst  Runs made outside CI and their figures
.. ==============================================================================

Frowake verification record
===========================

1. Runs
-------

The sweeps below are too long for CI, so each is a make target that was run once
on this machine, one thread per ngspice run. Every run simulates fw_det, fw_bb,
fw_cmp and the standard cells as schematics with estimated wire loads, and fw_bias
as extracted from its layout (the netlist of frowake.pex). Figures are labelled
schematic in that sense. The runs are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 16 12 58

   * - Run
     - Make target
     - Commit
     - Content
   * - X1
     - crossings
     - 57bdf2e
     - det, sens, startup and offset (2 samples) at five crossings, rx20 and
       rx300 at the two passives-against-transistors crossings
   * - X2
     - phases
     - 57bdf2e
     - rx300 at slow, data start over 8 clock phases
   * - X3
     - midamp
     - 750badd
     - rx20 deck at slow with 50, 100 and 200 mV peak at Qd's base
   * - X4
     - offset-corners
     - 9a149ac
     - offset at slow and fast, 40 samples each
   * - X5
     - rxsearch
     - 9a149ac
     - 300 mV carrier through the offset search, then the 20 mV pattern, at
       tt, slow and fast
   * - X6
     - missrate
     - 63f0afa
     - the model bench at fast, then the model's word miss rate from 15 to
       30 mV, 1e5 words a point

2. Corner crossings
-------------------

Run X1 took each block's shortest bench to the crossings that the specification's
ranges allow. slow is the sign-off corner itself (ss, 1.08 V, -10 C, wcs passives).
ss_low_hot is ss at 1.08 V and 70 C, and ff_low_hot is ff at 1.08 V and 70 C with bcs
passives. ss_bcs is slow with bcs passives, and ff_wcs is fast (1.32 V, 70 C) with wcs
passives. The bipolars follow the MOS process in the last two. Every bench ran two
mismatch samples, and sens and startup a nominal run as well. The table gives the
nominal figure where there is one and the first sample's otherwise (the two samples
of det agree within 0.01 mV at 20 mV, 0.5 mV at 300 mV and 0.02 us). The offset deck then had fine ramps of
+/-0.7 mV in 14 us. The results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - slow
     - ss_low_hot
     - ff_low_hot
     - ss_bcs
     - ff_wcs
   * - sens: largest S (limit 0.3)
     - 0.107
     - 0.080
     - 0.081
     - 0.125
     - 0.073
   * - offset: residual, 2 samples (mV, limit 0.5)
     - 0.025, 0.200
     - 0.050, 0.225
     - 0.150, 0.175
     - 0.000, 0.100
     - 0.100; sample 1 stopped
   * - offset: slicing threshold (mV)
     - 2.03
     - 1.98, 2.08
     - 1.78
     - 1.63, 1.73
     - 1.73
   * - startup: bias settled, calibration done (us)
     - 11, 78
     - 11, 78
     - 11, 78
     - 11, 78
     - 11, 78
   * - startup: supply current (uA)
     - 11.3
     - 13.7
     - 15.9
     - 12.9
     - 14.3
   * - det: det - ref at 20 mV (mV)
     - 4.01
     - 3.08
     - 3.06
     - 3.95
     - 3.10
   * - det: det - ref at 300 mV (mV)
     - 244.2
     - 232.4
     - 230.5
     - 242.7
     - 232.0
   * - det: fall below 1 mV after 300 mV stops (us)
     - 1.25
     - 1.13
     - 0.77
     - 0.87
     - 1.09
   * - rx20 and rx300: bit errors
     -
     -
     -
     - 0, 0
     - 0, 0

Every block kept working at every crossing, with two findings:

- At ff_wcs, offset sample 1 stopped with "timestep too small" at 26.0 us, on a rising
  clock edge, naming a Q2 unit of fw_bias (section 7). Sample 2 finished.
- The detector's discharge after a 300 mV burst takes 1.25 us at slow and 1.09 to
  1.13 us at the hot ss and ff_wcs crossings, against the 1.0 us that the plan set for
  the slow corner (finding R1). It is 0.99 us at tt. The 300 mV pattern still decodes
  with no error at every sign-off corner and crossing, and over the 8 clock phases of
  section 4, because the bit recovery times bits from 0-to-1 changes only.

The startup posts at ss_low_hot and ff_low_hot first failed for want of expected bias
values at those corners. The same runs were read again by the fixed post, which found
every bias output within 30% of its expected value, settling at 11 us and calibration
done at 78 us (ss_low_hot nominal and two samples, ff_low_hot nominal). The trim codes of the startup bench
with mismatch (17 to 26 over the 10 sampled runs, against 33 to 35 in the offset
bench) include the detector pair's offset, which the search nulls with the rest.

3. Decoding at mid amplitudes
-----------------------------

Run X3 drove the rx20 deck at slow with carrier sources of 20.4, 40.8 and 81.6 mV. The
results are given in the following table (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - 50 mV
     - 100 mV
     - 200 mV
   * - Carrier at Qd's base (mV)
     - 50.01
     - 100.01
     - 200.00
   * - Bit errors, decoded bits
     - 0, 10110010
     - 0, 10110010
     - 0, 10110010

The carrier_20mv row reads these amplitudes as misses, since it holds the 20 mV run to
19 to 21 mV. The 100 mV decode is the listed case of finding R1.

4. Data start over the clock phases
-----------------------------------

Run X2 ran rx300 at slow with the data start t_data moved in 62.5 ns steps over one
500 ns clock period (80.13 to 80.5675 us), which puts the carrier's onset at 8
alignments with the clock. Every run decoded the pattern 10110010 after its preamble
with no bit error, 8 bits received and the carrier at 298.9 mV (schematic). This is the
sweep that finding R1 asked for.

5. Offset at slow and fast
--------------------------

Run X4 ran the offset bench over 40 mismatch samples at slow and at fast. The results
are given in the following table (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - slow
     - fast
   * - Samples finished, stopped
     - 36; 9, 11, 27 and 30 stopped
     - 37; 12, 24 and 30 stopped
   * - Offset after calibration (mV, limit 0.5)
     - -0.27 to +0.21, mean -0.018
     - -0.21 to +0.15, mean -0.005
   * - Offset before calibration, sigma (mV)
     - 0.61
     - 0.97
   * - Slicing threshold (mV)
     - 1.80 to 2.28
     - 1.64 to 2.04

Every sample that finished is within the limit, and the stops are those of section 7.
The post of slow sample 40 first failed, because two time points of its record lay
closer than the printed digits, so its time column repeated a value. The reader now
keeps the later of two such samples, and the same record, read again, gives 0.27 mV.
The trim codes, by sample number, are listed below.

- slow: 1:33 2:34 3:34 4:34 5:35 6:34 7:33 8:34 10:34 12:34 13:33 14:34 15:35 16:33
  17:30 18:34 19:33 20:32 21:33 22:32 23:33 24:33 25:32 26:33 28:31 29:33 31:31 32:34
  33:31 34:33 35:34 36:35 37:34 38:35 39:34 40:35
- fast: 1:34 2:34 3:32 4:34 5:34 6:34 7:32 8:33 9:41 10:34 11:32 13:35 14:35 15:36 16:32
  17:30 18:33 19:32 20:31 21:33 22:31 23:34 25:32 26:31 27:34 28:33 29:31 31:30 32:36
  33:29 34:33 35:33 36:37 37:34 38:36 39:33 40:38

6. Carrier during the offset search
-----------------------------------

Run X5 is the rxsearch deck: the rx20 receiver with a 300 mV carrier on rf_in from 40 to
78 us, which covers the whole offset search, followed by the 20 mV pattern. rf_in
stays isolated from the detector until cal_done, so the search must not null the
carrier. The results are listed in the following table (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Calibration finished (us)
     - 78.0
     - 78.0
     - 78.0
   * - Carrier at Qd's base in the pattern (mV)
     - 19.99
     - 20.00
     - 19.97
   * - Bit errors, decoded bits
     - 0, 10110010
     - 0, 10110010
     - 0, 10110010

Each run took 316k points and 46 CPU-minutes or less, while other runs shared the
machine. The search carrier already starts only 5 us before the search and ends with
it, so no shorter deck was made.

7. Solver stops at clock edges
------------------------------

Clocked runs of the whole receiver still stop now and then with "timestep too small"
at the very start of a clock edge, and ngspice then names an npn13G2 of fw_bias (Q1 or
a Q2 unit). After a normal step onto the edge's breakpoint, the first step past it
never converges, and the step is cut by a factor of 8 down to 6e-20 s. The stops repeat
exactly when a run is repeated. The runs below were counted, all with the extracted
fw_bias and reltol = 1e-4.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Runs
     - trtol
     - Finished
     - Stopped
   * - offset, tt, 40 samples (run B)
     - 7
     - 38
     - 2 (samples 14, 27)
   * - offset, tt, 40 samples, source impedance of 70 kOhm (run G)
     - 7
     - 39
     - 1 (sample 14)
   * - offset, tt, samples 1 to 16 (run C, see below)
     - 1
     - 16
     - 0
   * - offset, slow and fast, 40 samples each (X4)
     - 7
     - 73
     - 7 (slow 9, 11, 27, 30; fast 12, 24, 30)
   * - offset at the five crossings, 2 samples each (X1)
     - 7
     - 9
     - 1 (ff_wcs sample 1)
   * - startup at tt, slow and fast (run B), and at the crossings (X1)
     - 7
     - 18
     - 0
   * - startup at tt, slow and fast (run C)
     - 1
     - 2
     - 1 (slow, 76.5 us)
   * - startup in the copy with the planted fault dac_sink_diode (run B, run G)
     - 7
     - 4
     - 2 (slow, 81.5 us, in both)
   * - rx20 and rx300 at tt, slow and fast (two sign-off runs), crossings (X1),
       mid amplitudes (X3) and phases (X2)
     - 7
     - 27
     - 0

Run C is the offset and startup decks of commit 8bbb3f4, which differ from this
release's only in trtol, in scratch sign-off runs. Its offset run was ended
after 16 samples to free the machine, and sample 14, which stops at trtol = 7, was
among those that finished. The first cut, with a minimum-length
clock inverter and reset switches in fw_cmp and the schematic fw_bias, stopped in 23
of 40 offset samples at tt. Slowing those edges let all 40 finish (trtol = 1, schematic
fw_bias), and the extracted fw_bias then stopped far more often until Magic's netlist
got the schematic's selft=0 back (the notes in doc/notes/ give both). Copies of single
stopped runs were changed one thing at a time, and many changes let the copy pass the
edge where it had stopped: an ideal supply, twice the on-chip decoupling, the
comparator removed, the schematic fw_bias, the parasitic capacitors removed, ideal
resistors in place of rppd, or the other trtol. itl4 = 40 did not, and a host clock
with a breakpoint every 0.2 ns along its edges passed one stopped run and not another.
Because so many unrelated changes move a stop to another edge or another run, no
single change was shown to remove them, and none of these was adopted for that
purpose.

Run G is the sign-off run of commit 35a31ea, whose offset deck gives the detector's
output impedance 70 kOhm of filter resistance in place of 159 kOhm (the note on the
detector's filter resistor). Sample 27 finished there and sample 14 stopped at the same
edge as before, which is one more case of a stop moved by an unrelated change.

The model bench first took its residual offset from the offset deck run without
mismatch, and that run stopped at slow. The model now takes it from a static repeat of
the search, which has no clock (doc/notes).

The stops make two items fail, and both stay in signoff/pending with their reasons:
offset_trimmed, which has no figure for sample 14, and the planted fault
dac_sink_diode, whose run at slow stops before it can fail.



8. Word miss rate against amplitude
-----------------------------------

Run X6 ran the model bench at fast, the corner where the detector's output at 20 mV
(3.08 mV) stands least above its slicing point (1.80 mV threshold plus 0.50 mV of
residual offset), and then the model's word miss rate over 1e5 words at each carrier
amplitude at Qd's base, with the residual offset at 0.5 mV of either sign and the worse
of the two kept. The figures are labelled model, and the noise is the estimate of the
model bench. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Carrier (mV peak)
     - Words missed of 1e5
     - Word miss rate
   * - 15, 16, 17
     - 100,000
     - 1
   * - 18
     - 38,021
     - 0.38
   * - 19
     - 3
     - 3e-5
   * - 20 to 30, in 1 mV steps
     - 0
     - 0

The rate falls through the specification's 1e-3 between 18 and 19 mV. Below 18 mV the
detector's settled output no longer clears the slicing point with the offset against
it, and every word is lost. An earlier run of the same sweep (commit a1c87cb, frames of
ten tail bits, other noise draws) gave 0.38 at 18 mV and 6e-5 at 19 mV.



9. Host clock range
-------------------

Run X7 is ``make clock-range`` on commit c2b19e1, with JOBS=1. It runs the model bench
at tt, slow and fast, then takes the model's decisions at each host clock from 1.70 to
2.40 MHz in 5 kHz steps and feeds them to the RTL in the Icarus testbench, which runs
at the same clock. At each clock and corner the logic bench's own words are sent at 20
and at 300 mV peak, 4 words at each of 8 clock alignments and 32 at random onsets (seed
7). Wherever all of these are received, the 168 valid words whose longest free run is
13 bits or more are sent as well, each at the 8 alignments. A free run is the bits from
one 0-to-1 change to the next, over which the recovery's phase count runs freely. A
scan of the model alone at tt and slow, over every word with a free run of 12 bits or
more and 400 others, found these to be the first to fail on both sides of 2 MHz. A
clock passes when every word is strobed as sent and no strobe falls outside a frame.
The figures are labelled model, because the decisions come from the model while the
logic is the RTL. The results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Corner
     - Random words (MHz)
     - Random and long-run words (MHz)
   * - tt
     - 1.975 to 2.110
     - 1.990 to 2.065
   * - slow
     - 1.975 to 2.105
     - 1.990 to 2.055
   * - fast
     - 1.975 to 2.130
     - 1.990 to 2.070
   * - every corner
     - 1.975 to 2.105
     - 1.990 to 2.055

Each edge is the last passing clock, and the first miss lies 5 kHz beyond it. All 1024
runs were made, and in every frame the RTL strobed exactly the model's bits
(model_mismatches = 0). With the long-run words the lower edge is set at 20 mV, where
2 to 4 of the 1344 frames are missed at 1.985 MHz, and the upper edge at 300 mV, where
the slow corner first misses one frame at 2.060 MHz. The random words alone reach
further, because 64 frames hold few long runs, and near their upper edge single misses
come and go over the next 20 kHz. At 1.8 MHz every word is lost at every corner and at
both amplitudes.

The recovery counts eight clocks a bit, so over a free run of n bits a clock of period
T moves the strobe by n (8 T - 4 us). At 2 MHz the vote of phases 4 to 6 already samples
2.8 to 4.3 us into a 4 us bit at 20 mV and 2.5 to 4.0 us at 300 mV (model, tt), so a
later strobe soon reads the next bit. An earlier strobe reaches the stretched end of a
preceding 300 mV 1, which is longest at the slow corner. The RTL is unchanged, so the
range is stated in the datasheet as a requirement on the host's clock.

The model bench runs of X7 gave the comparator noise estimates and word miss rates of
the datasheet's section 5.1 exactly. The model runs took 8.5 minutes, one corner at a
time with two processes each, and the sweep took 23 minutes on one process.
