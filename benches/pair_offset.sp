Systematic input offset of the MOS pairs and two-device arrays, drains held at one voltage

* Includes
* Leave out the models, temperature and cells, which signoff supplies

* Options
* Tighten the tolerances, because the two drain currents are compared to a few pA
.option reltol=1e-7 abstol=1e-15 vntol=1e-9

* Parameters
* Tail currents are 5 uA per nfet unit of W/L = 4 and 2 or 4 uA per pfet unit
.param vdd=1.8
.param vcm_n=1.0 vdrain_n={vdd-0.5}
.param vcm_p={vdd-1.0} vdrain_p=0.5
.param voff=0

* Sources
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon_n gbn 0 {vcm_n}
vdiff_n gan gbn {voff}
vcommon_p gbp 0 {vcm_p}
vdiff_p gap gbp {voff}

* nfet pairs, tail current to VSS
vda1 dn 1da {0}
vdb1 dn 1db {0}
vdrain_n dn 0 {vdrain_n}
xn_abba 1da 1db gan gbn 1s vss pair_n_abba
itail1 1s vss 20u
vda2 dn 2da {0}
vdb2 dn 2db {0}
xn_inter 2da 2db gan gbn 2s vss pair_n_inter
itail2 2s vss 40u
vda5 dn 5da {0}
vdb5 dn 5db {0}
xn_array 5da 5db gan gbn 5s vss mos_array_s
itail5 5s vss 20u

* pfet pairs, tail current from VDD
vda3 3da dp {0}
vdb3 3db dp {0}
vdrain_p dp 0 {vdrain_p}
xp_abba 3da 3db gap gbp 3s vdd pair_p_abba
itail3 vdd 3s 8u
vda4 4da dp {0}
vdb4 4db dp {0}
xp_inter 4da 4db gap gbp 4s vdd pair_p_inter
itail4 vdd 4s 32u
vda6 6da dp {0}
vdb6 6db dp {0}
xp_array 6da 6db gap gbp 6s vdd mos_array_l
itail6 vdd 6s 16u

.control
set num_threads=1
* Sweep the differential gate voltage and find where the drain currents cross
dc vdiff_n -2m 2m 0.05m
let diff1 = i(vda1) - i(vdb1)
let diff2 = i(vda2) - i(vdb2)
meas dc cross1 when diff1=0
let diff5 = i(vda5) - i(vdb5)
meas dc cross2 when diff2=0
meas dc cross5 when diff5=0
let off1 = cross1 * 1e6
let off2 = cross2 * 1e6
let off5 = cross5 * 1e6
echo "pair_n_abba_offset_uv = $&off1"
echo "offset_uv = $&off1"
echo "pair_n_inter_offset_uv = $&off2"
echo "offset_uv = $&off2"
echo "mos_array_s_offset_uv = $&off5"
echo "offset_uv = $&off5"

dc vdiff_p -2m 2m 0.05m
let diff3 = i(vda3) - i(vdb3)
let diff4 = i(vda4) - i(vdb4)
meas dc cross3 when diff3=0
let diff6 = i(vda6) - i(vdb6)
meas dc cross4 when diff4=0
meas dc cross6 when diff6=0
let off3 = cross3 * 1e6
let off4 = cross4 * 1e6
let off6 = cross6 * 1e6
echo "pair_p_abba_offset_uv = $&off3"
echo "offset_uv = $&off3"
echo "pair_p_inter_offset_uv = $&off4"
echo "offset_uv = $&off4"
echo "mos_array_l_offset_uv = $&off6"
echo "offset_uv = $&off6"
.endc
.end
