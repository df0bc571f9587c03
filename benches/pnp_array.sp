dVBE of the 1:8 pnp arrays at equal emitter currents

* Includes
* Leave out the models, temperature and cells, which signoff supplies

* Parameters
* Bias each side as a bandgap core does: 5 uA into E1 and into E8 of the large array, and the same
* emitter current density in the small one, whose emitter has a 25th of the area
.param ibias_large=5u
.param ibias_small={ibias_large * (0.68 * 0.68) / (3.4 * 3.4)}

* Sources
vground vss 0 0
is_one 0 e1s dc {ibias_small}
is_eight 0 e8s dc {ibias_small}
il_one 0 e1l dc {ibias_large}
il_eight 0 e8l dc {ibias_large}

* Read the simulation temperature into a node, because the ratio needs V_T at the corner
btemp tc 0 v=temper

* Devices under test
xs e1s e8s vss pnp_array_s
xl e1l e8l vss pnp_array_l

.control
set num_threads=1
op

* Compare dVBE with V_T ln 8
let vt = 1.380649e-23 * (v(tc) + 273.15) / 1.602176634e-19
let ideal = vt * ln(8)
let dvbe_mv_s = (v(e1s) - v(e8s)) * 1000
let dvbe_mv_l = (v(e1l) - v(e8l)) * 1000
let dvbe_ratio_s = dvbe_mv_s / (ideal * 1000)
let dvbe_ratio_l = dvbe_mv_l / (ideal * 1000)
let temp_c = v(tc)
print temp_c
print dvbe_mv_s dvbe_mv_l
print dvbe_ratio_s dvbe_ratio_l
.endc

.end
