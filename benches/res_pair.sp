Ratio error of the interleaved resistor pairs

* Includes
* Leave out the models, temperature and cells, which signoff supplies

* Parameters
* Drive each resistor with 5 uA, a bandgap branch current, into its 1 end
.param ibias=5u

* Sources
vground vss 0 0
is_a 0 a1s dc {ibias}
is_b 0 b1s dc {ibias}
il_a 0 a1l dc {ibias}
il_b 0 b1l dc {ibias}

* Devices under test
xs a1s vss b1s vss vss res_pair_s
xl a1l vss b1l vss vss res_pair_l

.control
set num_threads=1
op

* Compare RA with RB from the drop across each at equal currents
let ra_kohm_s = v(a1s) / 5e-6 / 1000
let rb_kohm_s = v(b1s) / 5e-6 / 1000
let ra_kohm_l = v(a1l) / 5e-6 / 1000
let rb_kohm_l = v(b1l) / 5e-6 / 1000
let ratio_error_pct_s = (v(a1s) / v(b1s) - 1) * 100
let ratio_error_pct_l = (v(a1l) / v(b1l) - 1) * 100
print ra_kohm_s rb_kohm_s ra_kohm_l rb_kohm_l
print ratio_error_pct_s ratio_error_pct_l
.endc

.end
