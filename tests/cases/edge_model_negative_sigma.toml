[model]
sigma_stage_ps = 3.0
sigma_arbiter_ps = 2.5
draws = 2000
seed = 7

[[case]]
name = "good"

[[case]]
name = "negative"
sigma_stage_ps = -0.1
