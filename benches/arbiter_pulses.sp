Arbiter decisions from the opposite state with equal and unequal pulse widths

* Includes
* Leave out the models, temperature and cells, which signoff supplies

* Options
.option reltol=1e-4

* Parameters
.param vdd=1.8

* Sources
* Each pin takes the sum of a first and a second pulse. The control script sets their times and
* widths for each case: the first conversion sets the latch the other way, the second must flip it.
vsupply vdd 0 {vdd}
vground vss 0 0
va_first a a_second pulse(0 {vdd} 1n 50p 50p 2n 100n)
va_second a_second 0 pulse(0 {vdd} 7n 50p 50p 2n 100n)
vb_first b b_second pulse(0 {vdd} 1n 50p 50p 2n 100n)
vb_second b_second 0 pulse(0 {vdd} 7n 50p 50p 2n 100n)

* Device under test
xarb a b q vdd vss arbiter

* Control
.control
set num_threads=1
save q vdd

* Set the cases
* Positive leads have A first in the second conversion. Widths are (A, B) pairs.
* Halving the 10 ps maximum step changed no decision at tt and ss cold. It moved the Q edge of the
* second conversion by at most 0.25 ps at tt and 0.57 ps at ss cold for leads of 25 ps and more,
* and by up to 4.5 ps at 1 ps leads, where the mutex is near balance. Q is read at least 2.8 ns
* after those edges.
setplot const
let leads = vector(8)
let leads[0] = 1e-12
let leads[1] = -1e-12
let leads[2] = 25e-12
let leads[3] = -25e-12
let leads[4] = 100e-12
let leads[5] = -100e-12
let leads[6] = 390e-12
let leads[7] = -390e-12
let widths_a = vector(3)
let widths_b = vector(3)
let widths_a[0] = 2.0e-9
let widths_b[0] = 2.0e-9
let widths_a[1] = 3.5e-9
let widths_b[1] = 2.0e-9
let widths_a[2] = 2.0e-9
let widths_b[2] = 3.5e-9
let expected = 24
let time_step = 10e-12
let read_first = 6.5e-9
let read_second = 11.9e-9
let a_first = @va_first[pulse]
let a_second = @va_second[pulse]
let b_first = @vb_first[pulse]
let b_second = @vb_second[pulse]
let cases = 0
let wrong = 0

let lead_index = 0
while lead_index lt 8
  let width_index = 0
  while width_index lt 3
    let lead = leads[lead_index]
    let width_a = widths_a[width_index]
    let width_b = widths_b[width_index]

    * Move the B pulses by the lead and set both widths
    let shape = a_first
    let shape[5] = width_a
    alter @va_first[pulse] = shape
    let shape = a_second
    let shape[5] = width_a
    alter @va_second[pulse] = shape
    let shape = b_first
    let shape[2] = b_first[2] - lead
    let shape[5] = width_b
    alter @vb_first[pulse] = shape
    let shape = b_second
    let shape[2] = b_second[2] + lead
    let shape[5] = width_b
    alter @vb_second[pulse] = shape

    * Read Q after both pulses of each conversion have fallen
    tran 2p 12n 0 $&time_step
    meas tran q_first find v(q) at=$&read_first
    meas tran q_second find v(q) at=$&read_second
    set run = $curplot
    setplot const
    let first = {$run}.q_first / {$run}.vdd[0]
    let second = {$run}.q_second / {$run}.vdd[0]
    destroy $run

    * Count a case as wrong unless both reads sit within 20% of the right rail
    let want = lead gt 0
    let right = (want * (first lt 0.2) + (1 - want) * (first gt 0.8)) * (want * (second gt 0.8) + (1 - want) * (second lt 0.2))
    let wrong = wrong + 1 - right
    let cases = cases + 1
    let lead_ps = lead * 1e12
    let width_a_ns = width_a * 1e9
    let width_b_ns = width_b * 1e9
    echo "lead $&lead_ps ps, pulses $&width_a_ns/$&width_b_ns ns: Q $&first then $&second of VDD, right $&right"
    let width_index = width_index + 1
  end
  let lead_index = lead_index + 1
end

* Print the count, with every case that did not run counted as wrong
let wrong_decisions = wrong + expected - cases
print wrong_decisions cases
.endc
.end
