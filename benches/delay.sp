Delay cell against control voltage, rise and fall agreement and pulse width over a line

* Includes
* Leave out the models, temperature and cells, which signoff supplies

* Options
* Tighten reltol, as in the replica bench, so that the line delay does not wander with the step
.option reltol=1e-4

* Parameters
.param vdd=1.8
.param vc=1.5
.param width=1.5n

* Sources
vsupply vdd 0 {vdd}
vground vss 0 0
vcontrol vc 0 {vc}
vedge edge 0 pulse(0 {vdd} 100p 50p 50p {width} 100n)

* Device under test
* One line as in the fine stage: a line_bias, an input dummy, 16 stages with a tap_buffer
* on every tap, and an output dummy
xbias vc vp vdd vss line_bias
xin edge t_in vc vp vdd vss delay_cell
x0 t_in t0 vc vp vdd vss delay_cell
x1 t0 t1 vc vp vdd vss delay_cell
x2 t1 t2 vc vp vdd vss delay_cell
x3 t2 t3 vc vp vdd vss delay_cell
x4 t3 t4 vc vp vdd vss delay_cell
x5 t4 t5 vc vp vdd vss delay_cell
x6 t5 t6 vc vp vdd vss delay_cell
x7 t6 t7 vc vp vdd vss delay_cell
x8 t7 t8 vc vp vdd vss delay_cell
x9 t8 t9 vc vp vdd vss delay_cell
x10 t9 t10 vc vp vdd vss delay_cell
x11 t10 t11 vc vp vdd vss delay_cell
x12 t11 t12 vc vp vdd vss delay_cell
x13 t12 t13 vc vp vdd vss delay_cell
x14 t13 t14 vc vp vdd vss delay_cell
x15 t14 t15 vc vp vdd vss delay_cell
xout t15 t_out vc vp vdd vss delay_cell
xb0 t0 b0 vdd vss tap_buffer
xb1 t1 b1 vdd vss tap_buffer
xb2 t2 b2 vdd vss tap_buffer
xb3 t3 b3 vdd vss tap_buffer
xb4 t4 b4 vdd vss tap_buffer
xb5 t5 b5 vdd vss tap_buffer
xb6 t6 b6 vdd vss tap_buffer
xb7 t7 b7 vdd vss tap_buffer
xb8 t8 b8 vdd vss tap_buffer
xb9 t9 b9 vdd vss tap_buffer
xb10 t10 b10 vdd vss tap_buffer
xb11 t11 b11 vdd vss tap_buffer
xb12 t12 b12 vdd vss tap_buffer
xb13 t13 b13 vdd vss tap_buffer
xb14 t14 b14 vdd vss tap_buffer
xb15 t15 b15 vdd vss tap_buffer

* Control
.control
set num_threads=1
save edge t_in t0 t4 t15 t_out vdd

* Set the targets, the range and the search limits
setplot const
let t_fast = 390.625e-12
let t_slow = 415.039e-12
let fast_end = 0.8 * t_fast
let slow_end = 1.2 * t_slow
let margin = 0.3
let sweep_step = 0.1
let max_points = 14
* Halving the 4 ps maximum step moved the four-stage delay by less than 0.1 ps (see the
* replica bench, which uses the same cells, step and reltol)
let time_step = 4e-12
* Space the edges by 5 ns, so that each edge starts from a settled line. At 3 ns the
* falling edge still ran up to 0.24% faster at ff 1.9 V 85 C
let sweep_width = 5e-9
let vcs = vector(max_points)
let rises = vector(max_points)
let falls = vector(max_points)
let points = 0
let estimate = 400e-12
let lost = 0

* Read the supply for the crossing levels and the top of the range
op
set run = $curplot
setplot const
let supply = {$run}.vdd
destroy $run
let vhalf = supply / 2
let top = supply - margin

* Sweep VC down from the top of the range until the slower edge is past the slow end
* Stages 1 to 4 are timed, because stage 0 follows a dummy driven by the ideal source
* The window holds the pulse and seven stages at four times the last point's delay
let vc_now = top
alterparam width = $&sweep_width
while points lt max_points
  alterparam vc = $&vc_now
  reset
  let window = 0.3e-9 + sweep_width + 7 * 4 * estimate
  tran 10p $&window 0 $&time_step
  let rise4 = 0
  let fall4 = 0
  meas tran rise4 trig v(t0) val=$&vhalf rise=1 targ v(t4) val=$&vhalf rise=1
  meas tran fall4 trig v(t0) val=$&vhalf fall=1 targ v(t4) val=$&vhalf fall=1
  set run = $curplot
  setplot const
  let rise_now = {$run}.rise4 / 4
  let fall_now = {$run}.fall4 / 4
  destroy $run
  let vcs[points] = vc_now
  let rises[points] = rise_now
  let falls[points] = fall_now
  let points = points + 1
  let rise_ps = rise_now * 1e12
  let fall_ps = fall_now * 1e12
  echo "sweep: VC $&vc_now V, rise $&rise_ps ps, fall $&fall_ps ps a stage"
  if (rise_now le 0) or (fall_now le 0)
    echo "sweep: an edge did not reach tap 4 in the window"
    let lost = 1
    break
  end
  let slower = rise_now
  if fall_now gt slower
    let slower = fall_now
  end
  let faster = rise_now
  if fall_now lt faster
    let faster = fall_now
  end
  if faster gt slow_end
    break
  end
  let estimate = slower
  let vc_now = vc_now - sweep_step
  if vc_now lt margin
    let vc_now = margin
  end
  if vc_now lt (margin + 1e-6)
    if vcs[points - 1] lt (margin + 1e-6)
      break
    end
  end
end

* Check the sweep: both edges slow down at every step down in VC, and none was lost
let wrong_steps = lost
let index = 1
while index lt points
  if (rises[index] le rises[index - 1]) or (falls[index] le falls[index - 1])
    let wrong_steps = wrong_steps + 1
  end
  let index = index + 1
end

* Take the fast end at the top of the range, on the slower edge
let top_rise = rises[0]
let top_fall = falls[0]
let top_stage = top_rise
if top_fall gt top_stage
  let top_stage = top_fall
end
let range_fast_margin = 1 - top_stage / t_fast
if (top_rise le 0) or (top_fall le 0)
  let range_fast_margin = -1
end

* Find VC at the slow end and at both targets from 1/sqrt(delay), which the square law makes
* about linear in VC; a target the sweep did not bracket reads the range edge
* The fine stage converts on rising edges, so the targets are taken on the rising edge
let mean_delay = rises
let faster_delay = (rises + falls) / 2 - abs(rises - falls) / 2
let spread = 200 * abs(rises - falls) / (rises + falls)
let spread_fast = spread[0]
let spread_slow = spread[0]
let vc_fast = top
let vc_slow = top
let vc_slow_end = margin
let found_fast = 0
let found_slow = 0
let found_end = 0
let index = 1
while index lt points
  let upper = 1 / sqrt(mean_delay[index - 1])
  let lower = 1 / sqrt(mean_delay[index])
  let goal = 1 / sqrt(t_fast)
  if (found_fast eq 0) and (goal le upper) and (goal ge lower)
    let share = (goal - lower) / (upper - lower)
    let vc_fast = vcs[index] + (vcs[index - 1] - vcs[index]) * share
    let spread_fast = spread[index] + (spread[index - 1] - spread[index]) * share
    let found_fast = 1
  end
  let goal = 1 / sqrt(t_slow)
  if (found_slow eq 0) and (goal le upper) and (goal ge lower)
    let share = (goal - lower) / (upper - lower)
    let vc_slow = vcs[index] + (vcs[index - 1] - vcs[index]) * share
    let spread_slow = spread[index] + (spread[index - 1] - spread[index]) * share
    let found_slow = 1
  end
  let upper = 1 / sqrt(faster_delay[index - 1])
  let lower = 1 / sqrt(faster_delay[index])
  let goal = 1 / sqrt(slow_end)
  if (found_end eq 0) and (goal le upper) and (goal ge lower)
    let vc_slow_end = vcs[index] + (vcs[index - 1] - vcs[index]) * (goal - lower) / (upper - lower)
    let found_end = 1
  end
  let index = index + 1
end
let range_slow_headroom_v = vc_slow_end - margin
if found_end eq 0
  let range_slow_headroom_v = -1
end

* Take rise against fall from rest at both targets, interpolated between sweep points
let rise_fall_pct = spread_fast
if spread_slow gt rise_fall_pct
  let rise_fall_pct = spread_slow
end
if (found_fast * found_slow) eq 0
  let rise_fall_pct = 100
end

* Send 2.0 and 3.5 ns pulses down the whole line at both targets, and keep the rising
* edge's stage delay of the 3.5 ns run
* Width is taken at VDD/2 at the source, which is the plateau and one edge longer than the
* pulse parameter, and at the output dummy's output
let targets = vector(2)
let targets[0] = vc_fast
let targets[1] = vc_slow
let widths = vector(2)
let widths[0] = 2.0e-9
let widths[1] = 3.5e-9
let pulse_change_pct = 0
let line_stage = vector(2)
let runs_done = 0
let which = 0
while which lt 2
  let vc_now = targets[which]
  let delay_now = t_fast
  if which eq 1
    let delay_now = t_slow
  end
  alterparam vc = $&vc_now
  let pulse = 0
  while pulse lt 2
    let width_now = widths[pulse]
    alterparam width = $&width_now
    reset
    let window = 0.5e-9 + width_now + 18 * 1.3 * delay_now
    tran 10p $&window 0 $&time_step
    let rise15 = 0
    let fall15 = 0
    let out_width = 0
    meas tran rise15 trig v(t0) val=$&vhalf rise=1 targ v(t15) val=$&vhalf rise=1
    meas tran fall15 trig v(t0) val=$&vhalf fall=1 targ v(t15) val=$&vhalf fall=1
    meas tran out_width trig v(t_out) val=$&vhalf rise=1 targ v(t_out) val=$&vhalf fall=1
    meas tran in_width trig v(edge) val=$&vhalf rise=1 targ v(edge) val=$&vhalf fall=1
    set run = $curplot
    setplot const
    let rise_now = {$run}.rise15 / 15
    let fall_now = {$run}.fall15 / 15
    let out_now = {$run}.out_width
    let in_now = {$run}.in_width
    destroy $run
    let rise_ps = rise_now * 1e12
    let fall_ps = fall_now * 1e12
    let out_ns = out_now * 1e9
    let in_ns = in_now * 1e9
    echo "pulse: VC $&vc_now V, width $&in_ns ns in, $&out_ns ns out, rise $&rise_ps ps, fall $&fall_ps ps a stage"
    if (rise_now gt 0) and (fall_now gt 0) and (out_now gt 0)
      let runs_done = runs_done + 1
    end
    let change = 100 * abs(out_now - in_now) / in_now
    if change gt pulse_change_pct
      let pulse_change_pct = change
    end
    if pulse eq 1
      let line_stage[which] = rise_now
    end
    let pulse = pulse + 1
  end
  let which = which + 1
end

* Print the figures; a pulse run that lost an edge fails the pulse row
if runs_done lt 4
  let pulse_change_pct = 100
end
let top_stage_ps = top_stage * 1e12
let fast_stage_ps = line_stage[0] * 1e12
let slow_stage_ps = line_stage[1] * 1e12
let vc_fast_v = vc_fast
let vc_slow_v = vc_slow
let vc_slow_end_v = vc_slow_end
let sweep_points = points
print top_stage_ps range_fast_margin vc_slow_end_v range_slow_headroom_v wrong_steps sweep_points
print vc_fast_v vc_slow_v fast_stage_ps slow_stage_ps rise_fall_pct pulse_change_pct
.endc
.end
