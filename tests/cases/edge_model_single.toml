[model]
sigma_stage_ps = 3.0
sigma_arbiter_ps = 2.5
offset_ps = 2.4
draws = 2000
seed = 7
