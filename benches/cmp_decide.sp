* cmp_decide  Comparator decision time and sign at 1 mV

.include fw_fixture.spice
.include ../cells/fw_afe.spice

* ------------------------------------------------------------------------------
* Timing and input
* ------------------------------------------------------------------------------
* The input changes sign every four clock periods, 50 ns after a rising edge,
* so that q flips at the first decision of each group and holds for three.
* Through the baseband's 150 kOhm and 1 pF the first decision after a step
* sees 0.9 mV of the new sign, which makes its time slightly pessimistic.
* Group 0 only sets the latch, which the operating point can leave at
* mid-rail.

.param vcm      = 0.35
.param vstep    = 1m
.param t_start  = 1u
.param t_period = 500n
.param groups   = 6
.param t_switch = {t_start + 3*t_period + 50n}
.param t_stop   = {t_start + 4*(groups + 1)*t_period}

.csparam t_start  = {t_start}
.csparam t_period = {t_period}
.csparam groups   = {groups}
.csparam v_half   = {vdd/2}

* ------------------------------------------------------------------------------
* Host and baseband outputs
* ------------------------------------------------------------------------------

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* The receiver's 20 pF of MIM decoupling, as in fw_afe. Without it vdd steps
* at every clock edge through the host's 0.5 Ohm, and a run of the extracted
* cell at slow stopped with timestep too small 3.8 ns after a rising edge.
xdecap  vdd 0 fw_decap

xclock  clk 0 fw_host_clock t_start={t_start}

vdiff   diff 0 PWL(0 {vstep} {t_switch} {vstep} {t_switch+1n} {-vstep}
+                  {t_switch+4*t_period} {-vstep} {t_switch+4*t_period+1n} {vstep}
+                  {t_switch+8*t_period} {vstep}) r={t_switch}
binp    src_p 0 V = {vcm} + v(diff)/2
binn    src_n 0 V = {vcm} - v(diff)/2
rinp    src_p inp 150k
cinp    inp   0   1p
rinn    src_n inn 150k
cinn    inn   0   1p

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
* q drives one sg13g2_buf_1 in fw_afe (2.3 fF at its input) over about 3 fF
* of wire.

xcmp    vdd 0 inp inn clk q fw_cmp
cload   q   0 5f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-4
.tran 1n {t_stop} 0 10n

* A decision is wrong when q is on the wrong side of half the supply 10 ns
* before the falling clock edge. The decision time is printed only when
* every decision is right, because a latch that can flip the wrong way
* has no meaningful time.
.control
save v(clk) v(q)
run
rusage time totiter

let wrong = 0
let worst_rise = 0
let worst_fall = 0
let group = 1
while group <= groups
  let negative = group % 2
  let decision = 0
  while decision < 4
    let edge = t_start + (4*group + decision)*t_period
    let t_sample = edge + t_period/2 - 10n
    meas tran q_end find v(q) at=$&t_sample
    if negative
      if q_end gt v_half
        let wrong = wrong + 1
      end
    else
      if q_end lt v_half
        let wrong = wrong + 1
      end
    end
    let decision = decision + 1
  end

  let t_from = t_start + 4*group*t_period - 100n
  if negative
    meas tran t_decide trig v(clk) val=$&v_half td=$&t_from rise=1 targ v(q) val=$&v_half td=$&t_from fall=1
    if t_decide gt worst_fall
      let worst_fall = t_decide
    end
  else
    meas tran t_decide trig v(clk) val=$&v_half td=$&t_from rise=1 targ v(q) val=$&v_half td=$&t_from rise=1
    if t_decide gt worst_rise
      let worst_rise = t_decide
    end
  end
  let group = group + 1
end

let wrong_decisions = wrong
print wrong_decisions
if wrong eq 0
  let rise_ns = worst_rise*1e9
  let fall_ns = worst_fall*1e9
  let decision_ns = rise_ns
  if fall_ns gt rise_ns
    let decision_ns = fall_ns
  end
  print rise_ns fall_ns decision_ns
end
.endc
.end
