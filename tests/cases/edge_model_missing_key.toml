[model]
sigma_stage_ps = 3.0
draws = 2000
seed = 7
