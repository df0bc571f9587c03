Bandgap reference against temperature at 1.7, 1.8 and 1.9 V

* Includes
* Leave out the models, temperature and cells, which signoff supplies

* Options
* Raise the iteration limits, because with the default ones one operating point of the
* temperature sweep at tt and 1.8 V ended unconverged at -6582 V
.option reltol=1e-4 itl1=500 itl2=500

* Parameters
.param vdd=1.8
.param supply={vdd}

* Sources
vsupply vdd 0 {supply}
vground vss 0 0

* Guide each operating point to the running state, which the start bench reaches from 0 V
.nodeset v(xdut.G)={supply-1.2} v(xdut.NA)=0.9 v(xdut.NB)=0.9 v(vref)=1.25

* Device under test
xdut vref vcf0 vcs0 vdd vss bandgap

* Control
.control
set num_threads=1

* Take VREF at 27 C and the corner's supply
option temp = 27
op
set run = $curplot
setplot const
let vdd_corner = {$run}.vdd
let vref_v = {$run}.vref
destroy $run
echo "vref_v = $&vref_v"

* Sweep -40 to 85 C at each supply; the box method takes the spread over 125 C
* Count the points more than 5% from VREF at 27 C, which only an unconverged point gives
let supplies = vector(3) * 0.1 + 1.7
let s = 0
while s lt 3
  let supply_now = supplies[s]
  alterparam supply = $&supply_now
  reset
  dc temp -40 85 5
  set run = $curplot
  setplot const
  let vref = {$run}.vref
  destroy $run
  let vref_max = vecmax(vref)
  let vref_min = vecmin(vref)
  let wild = mean(abs(vref - vref[13]) gt 0.05 * vref[13]) * length(vref)
  let tempco_ppm = (vref_max - vref_min) / vref[13] / 125 * 1e6
  let spread_mv = (vref_max - vref_min) * 1e3
  echo "tempco: $&supply_now V, VREF $&vref_min to $&vref_max V, $&spread_mv mV over -40 to 85 C"
  if wild gt 0
    echo "tempco: $&wild points of the sweep are more than 5% from VREF at 27 C, so the sweep did not converge"
    let tempco_ppm = 1e6
  end
  echo "tempco_ppm = $&tempco_ppm"
  let s = s + 1
end
.endc

.end
