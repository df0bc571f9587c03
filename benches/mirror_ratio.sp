Current ratio of the ratioed mirrors, output drain at the input's gate voltage

* Includes
* Leave out the models, temperature and cells, which signoff supplies

* Options
.option reltol=1e-7 abstol=1e-15 vntol=1e-9

* Parameters
* Input currents are 5 uA per nfet unit of 2/0.5 um and 2 uA per pfet unit of 4/1 um
.param vdd=1.8
.param iunit_n=5u iunit_p=2u

* Sources
vsupply vdd 0 {vdd}
vground vss 0 0

* 17:16 nfet mirror
iin1 vdd in1 {17*iunit_n}
xn in1 out1 vss mirror_n_17_16
ecopy1 copy1 0 in1 0 1
vout1 copy1 out1 0

* 1:4 pfet mirror
iin2 in2 0 {1*iunit_p}
xp in2 out2 vdd mirror_p_1_4
ecopy2 copy2 0 in2 0 1
vout2 out2 copy2 0

.control
set num_threads=1
op
* Output current over input current, against 16/17 and 4/1
let ratio1 = i(vout1) / (17 * 5e-6)
let ratio2 = i(vout2) / (1 * 2e-6)
let error1 = (ratio1 / (16 / 17) - 1) * 100
let error2 = (ratio2 / (4 / 1) - 1) * 100
let vin1 = v(in1)
let vin2 = v(in2)
echo "mirror_n_17_16_ratio = $&ratio1"
echo "mirror_n_17_16_vin_v = $&vin1"
echo "ratio_error_pct = $&error1"
echo "mirror_p_1_4_ratio = $&ratio2"
echo "mirror_p_1_4_vin_v = $&vin2"
echo "ratio_error_pct = $&error2"
.endc
.end
