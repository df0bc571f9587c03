# Budget points of the stage-delay and arbiter mismatch
[model]
draws = 20000
seed = 1

[[case]]
name = "budget"
sigma_stage_ps = 3.0
sigma_arbiter_ps = 2.5

[[case]]
name = "wide_arbiter"
sigma_stage_ps = 3.0
sigma_arbiter_ps = 4.9

[[case]]
name = "wide_both"
sigma_stage_ps = 4.0
sigma_arbiter_ps = 4.9
