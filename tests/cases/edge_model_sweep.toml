# Stage-delay sigma swept at the arbiter budget
[model]
sigma_arbiter_ps = 2.5
draws = 20000
seed = 1

[[case]]
name = "stage_2p0"
sigma_stage_ps = 2.0

[[case]]
name = "stage_3p0"
sigma_stage_ps = 3.0

[[case]]
name = "stage_3p5"
sigma_stage_ps = 3.5

[[case]]
name = "stage_4p0"
sigma_stage_ps = 4.0

[[case]]
name = "stage_4p5"
sigma_stage_ps = 4.5

[[case]]
name = "stage_5p0"
sigma_stage_ps = 5.0
