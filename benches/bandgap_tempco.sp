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

* Guide each operating point to the running state, which the start bench reaches from 0 V, with
* V_BE, Delta V_BE and the level shift at the point's temperature
.param tnow=27
.param vbe={0.69-2.3e-3*(tnow-27)}
.nodeset v(xdut.G)={supply-1.2} v(xdut.NA)={vbe+0.22} v(xdut.NB)={vbe+0.22} v(vref)=1.18
.nodeset v(xdut.X)={vbe} v(xdut.Y)={vbe} v(xdut.E8)={vbe-56.7e-3*(tnow+273.15)/300.15}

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

* Step -40 to 85 C in 5 C steps at each supply, one operating point each; the box method takes the spread over 125 C
* A dc temperature sweep jumped to -4756 V or 1.77 V at one point of some sweeps, and so did an operating
* point at -40 C guided only at 27 C: far from the running state the xhigh_po body's voltage term turns its
* resistance negative. So each point starts from a node set at its own temperature.
* Count the points more than 5% from VREF at 27 C, which only an unconverged point gives
let supplies = vector(3) * 0.1 + 1.7
let s = 0
while s lt 3
  let supply_now = supplies[s]
  let vref_max = 0
  let vref_min = 1e9
  let wild = 0
  let vref_25 = 0
  let temp_now = -40
  while temp_now le 85
    alterparam supply = $&supply_now
    alterparam tnow = $&temp_now
    reset
    option temp = $&temp_now
    op
    set run = $curplot
    setplot const
    let vref_now = {$run}.vref
    destroy $run
    if vref_now gt vref_max
      let vref_max = vref_now
    end
    if vref_now lt vref_min
      let vref_min = vref_now
    end
    if abs(vref_now - vref_v) gt 0.05 * vref_v
      let wild = wild + 1
    end
    if temp_now eq 25
      let vref_25 = vref_now
    end
    let temp_now = temp_now + 5
  end
  let tempco_ppm = (vref_max - vref_min) / vref_25 / 125 * 1e6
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
