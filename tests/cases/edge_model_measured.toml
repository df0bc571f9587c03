# Measured spreads of the extracted cells (signoff run on commit c154f27) beside the budget point
[model]
draws = 20000
seed = 1

[[case]]
name = "budget"
sigma_stage_ps = 3.0
sigma_arbiter_ps = 2.5

[[case]]
name = "measured"
sigma_stage_ps = 2.53
sigma_arbiter_ps = 8.08

[[case]]
name = "measured_within_state"
sigma_stage_ps = 2.53
sigma_arbiter_ps = 7.05

[[case]]
name = "measured_cell_budget_arbiter"
sigma_stage_ps = 2.53
sigma_arbiter_ps = 2.5
