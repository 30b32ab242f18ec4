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
standard cells that buffer every digital net to and from the logic. The input switch
isolates rf_in from the detector until cal_done, so that a carrier present during the
offset search is not trimmed out as offset.

## 2. Results

RESULTS

## 3. Ports

The ports of `fw_afe` with the logic attached are listed in the following table.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | single supply for analog and logic |
| rf_in | input | 20 to 300 mV peak | from the off-chip antenna match, AC-coupled inside |
| iref | input | about 0.5 V below vdd | the host draws 1 uA out of this pin |
| clk | input | CMOS | 2 MHz host clock, the comparator evaluates while it is high |
| rst_n | input | CMOS | active-low reset, its release starts the calibration |
| thr | input | CMOS | 1 applies the 2 mV slicing step after calibration |
| rx_data | output | CMOS | comparator decision, one per clock |
| rx_bit, rx_strobe | output | CMOS | recovered bit, and a one-clock strobe at mid-bit |
| cal_done | output | CMOS | offset search finished, rf_in connected |
| trim[5:0] | output | CMOS | DAC code found by the search |

## 4. Use

The host applies the supply, draws 1 uA from iref, runs clk and releases rst_n once the
supply is up. The logic waits 64 cycles for the bias, searches the six trim bits with 4
settling cycles and 7 votes each, and raises cal_done 132 cycles after the release
(about 66 us at 2 MHz). rf_in is connected to the detector from then on. With thr high
the receiver slices 2 mV above the trimmed zero at the detector output. Each bit is timed
from a confirmed 0-to-1 change of rx_data, and rx_bit is valid while rx_strobe is high.
The search runs once per reset, so a new offset trim needs a new reset.

## 5. Set-up and tests

The project needs `signoff`, the sign-off command of this machine kind, together with
ngspice 45, Icarus Verilog, Yosys, Python 3 and the IHP SG13G2 PDK under `$PDK_ROOT`.
Only a run whose last line is SIGNOFF PASS is signed off. While items stay open in
`signoff/pending`, the last line is SIGNOFF OPEN.

The main job, the 20 mV receiver run at the typical corner, builds the logic and prints
the decoded bits:

```
make rx20
```

The tests build everything, run `signoff run` whole on each configuration in `signoff/`,
print the open items and run pytest:

```
sh .ci/run
```

## 6. CPU time

CPUTIME
