Repeatability of one mismatch sample across reset and alterparam

* Includes
* Leave out the models, temperature and cells, which signoff supplies

* Parameters
* Hold the control near the fast line's lock at tt
.param vdd=1.8
.param vc=0.9

* Sources
vsupply vdd 0 {vdd}
vground vss 0 0
vcontrol vc 0 {vc}
vedge edge 0 pulse(0 {vdd} 100p 50p 50p 2.5n 10n)

* Device under test
xbias vc vp vdd vss line_bias
x0 edge t0 vc vp vdd vss delay_cell
x1 t0 t1 vc vp vdd vss delay_cell
x2 t1 t2 vc vp vdd vss delay_cell
x3 t2 t3 vc vp vdd vss delay_cell
xb0 t0 b0 vdd vss tap_buffer
xb1 t1 b1 vdd vss tap_buffer
xb2 t2 b2 vdd vss tap_buffer
xb3 t3 b3 vdd vss tap_buffer

.control
set num_threads=1

* Measure three stages, then again after reset, then after alterparam and reset
tran 4p 5n
let mid = v(vdd)[0] / 2
set half = $&mid
meas tran rise0 trig v(t0) val=$half rise=1 targ v(t3) val=$half rise=1
meas tran fall0 trig v(t0) val=$half fall=1 targ v(t3) val=$half fall=1
set rise0 = $&rise0
set fall0 = $&fall0
reset
tran 4p 5n
meas tran rise1 trig v(t0) val=$half rise=1 targ v(t3) val=$half rise=1
meas tran fall1 trig v(t0) val=$half fall=1 targ v(t3) val=$half fall=1
set rise1 = $&rise1
set fall1 = $&fall1
alterparam vc=0.9
reset
tran 4p 5n
meas tran rise2 trig v(t0) val=$half rise=1 targ v(t3) val=$half rise=1
meas tran fall2 trig v(t0) val=$half fall=1 targ v(t3) val=$half fall=1

* Report the largest change from the first run
let changes = vector(4)
let changes[0] = abs($rise1 - $rise0)
let changes[1] = abs($fall1 - $fall0)
let changes[2] = abs(rise2 - $rise0)
let changes[3] = abs(fall2 - $fall0)
let moved = vecmax(changes) * 1e12
let stage = $rise0 * 1e12 / 3
echo "stage_ps = $&stage"
echo "repeat_ps = $&moved"
.endc
.end
