Bandgap start-up from 0 V and the start ratio of 16 fast-line stages at VCF0

* Includes
* Leave out the models, temperature and cells, which signoff supplies

* Options
* Raise the iteration limits, because with the default ones the xhigh_po strips let one operating
* point of the tempco bench end unconverged at -6582 V
.option reltol=1e-4 itl1=500 itl2=500 method=gear

* Parameters
* hold 0 ramps the supply from 0 V over the ramp time, hold 1 holds it at vdd
.param vdd=1.8
.param hold=0 ramp=10u tedge=1

* Sources
vsupply vdd 0 dc {vdd} pwl(0 {vdd*hold} {ramp} {vdd})
vground vss 0 0
vedge edge 0 pulse(0 {vdd} {tedge} 50p 50p 20n 1)

* Guide the operating point to the running state; the ramps below show that it is reached from 0 V
.nodeset v(xdut.G)={vdd-1.2} v(xdut.NA)=0.9 v(xdut.NB)=0.9 v(vref)=1.25

* Device under test
xdut vref vcf0 vcs0 vdd vss bandgap

* Fast line on VCF0, as the fast DLL's replica: bias branch, input dummy, 16 stages, output dummy and tap buffers
xfbias vcf0 vpf vdd vss line_bias
xfin edge f_in vcf0 vpf vdd vss delay_cell
xf0 f_in tf0 vcf0 vpf vdd vss delay_cell
xf1 tf0 tf1 vcf0 vpf vdd vss delay_cell
xf2 tf1 tf2 vcf0 vpf vdd vss delay_cell
xf3 tf2 tf3 vcf0 vpf vdd vss delay_cell
xf4 tf3 tf4 vcf0 vpf vdd vss delay_cell
xf5 tf4 tf5 vcf0 vpf vdd vss delay_cell
xf6 tf5 tf6 vcf0 vpf vdd vss delay_cell
xf7 tf6 tf7 vcf0 vpf vdd vss delay_cell
xf8 tf7 tf8 vcf0 vpf vdd vss delay_cell
xf9 tf8 tf9 vcf0 vpf vdd vss delay_cell
xf10 tf9 tf10 vcf0 vpf vdd vss delay_cell
xf11 tf10 tf11 vcf0 vpf vdd vss delay_cell
xf12 tf11 tf12 vcf0 vpf vdd vss delay_cell
xf13 tf12 tf13 vcf0 vpf vdd vss delay_cell
xf14 tf13 tf14 vcf0 vpf vdd vss delay_cell
xf15 tf14 tf15 vcf0 vpf vdd vss delay_cell
xfout tf15 f_out vcf0 vpf vdd vss delay_cell
xbf0 tf0 bf0 vdd vss tap_buffer
xbf1 tf1 bf1 vdd vss tap_buffer
xbf2 tf2 bf2 vdd vss tap_buffer
xbf3 tf3 bf3 vdd vss tap_buffer
xbf4 tf4 bf4 vdd vss tap_buffer
xbf5 tf5 bf5 vdd vss tap_buffer
xbf6 tf6 bf6 vdd vss tap_buffer
xbf7 tf7 bf7 vdd vss tap_buffer
xbf8 tf8 bf8 vdd vss tap_buffer
xbf9 tf9 bf9 vdd vss tap_buffer
xbf10 tf10 bf10 vdd vss tap_buffer
xbf11 tf11 bf11 vdd vss tap_buffer
xbf12 tf12 bf12 vdd vss tap_buffer
xbf13 tf13 bf13 vdd vss tap_buffer
xbf14 tf14 bf14 vdd vss tap_buffer
xbf15 tf15 bf15 vdd vss tap_buffer

* Control
.control
set num_threads=1

* Take the running state as the reference
op
set run = $curplot
setplot const
let vref_op = {$run}.vref
let supply = {$run}.vdd
let vcf0_op = {$run}.vcf0
let vcs0_op = {$run}.vcs0
destroy $run
echo "start: running state VREF $&vref_op V, VCF0 $&vcf0_op V, VCS0 $&vcs0_op V"

* Ramp the supply from 0 V, fast and slow, and hold it 20 us after each ramp
let ramps = vector(2)
let ramps[0] = 0.1e-6
let ramps[1] = 10e-6
let started = vector(2)
let k = 0
while k lt 2
  let ramp_now = ramps[k]
  let tstop = ramp_now + 20e-6
  alterparam ramp = $&ramp_now
  reset
  save vref xdut.SU
  tran 20n $&tstop 0 50n
  set run = $curplot
  setplot const
  let last = length({$run}.vref) - 1
  let vref_end = {$run}.vref[last]
  let su_end = {$run}.xdut.su[last]
  destroy $run
  let started[k] = abs(vref_end - vref_op) lt 0.01 * vref_op
  let ramp_us = ramp_now * 1e6
  let ok_now = started[k]
  echo "start: $&ramp_us us ramp leaves VREF at $&vref_end V, start-up node at $&su_end V, started $&ok_now"
  let k = k + 1
end
let start_ok = started[0] * started[1]
echo "start_ok = $&start_ok"
echo "start_su_v = $&su_end"

* Send one edge down the line at VCF0 with the supply held
alterparam hold = 1
alterparam tedge = 2n
reset
save f_in tf15 vcf0
let vhalf = supply / 2
* Step at most 20 ps: against 4 ps it moved the start ratio of one mismatch sample at ss 1.7 V -40 C by 0.04%
tran 10p 14n 0 20p
meas tran t16 trig v(f_in) val=$&vhalf rise=1 targ v(tf15) val=$&vhalf rise=1
set run = $curplot
setplot const
let vcf0_line = {$run}.vcf0[0]
let t16 = {$run}.t16
let start_ratio = t16 / 6.25e-9
let t16_ns = t16 * 1e9
echo "start: 16 fast stages take $&t16_ns ns at VCF0 $&vcf0_line V"
echo "start_ratio = $&start_ratio"
echo "vcf0_v = $&vcf0_op"
echo "vcs0_v = $&vcs0_op"
.endc

.end
