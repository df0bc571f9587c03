Bandgap reference against the supply at 1 MHz

* Includes
* Leave out the models, temperature and cells, which signoff supplies

* Options
* Raise the iteration limits, because with the default ones the xhigh_po strips let one operating
* point of the tempco bench end unconverged at -6582 V
.option reltol=1e-4 itl1=500 itl2=500

* Parameters
.param vdd=1.8

* Sources
vsupply vdd 0 dc {vdd} ac 1
vground vss 0 0

* Guide the operating point to the running state, which the start bench reaches from 0 V
.nodeset v(xdut.G)={vdd-1.2} v(xdut.NA)=0.9 v(xdut.NB)=0.9 v(vref)=1.25

* Device under test
xdut vref vcf0 vcs0 vdd vss bandgap

* Control
.control
set num_threads=1
ac dec 20 1k 100meg
meas ac gain_1mhz find vdb(vref) at=1e6
meas ac gain_low find vdb(vref) at=1e3
meas ac gain_worst max vdb(vref)
let psrr_db = -gain_1mhz
let psrr_low_db = -gain_low
let psrr_worst_db = -gain_worst
echo "psrr: $&psrr_low_db dB at 1 kHz, $&psrr_worst_db dB at the worst frequency up to 100 MHz"
echo "psrr_db = $&psrr_db"
.endc

.end
