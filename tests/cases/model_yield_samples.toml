# Per-sample figures of the four-sample run, rising with the sample number
[stage_mc]
figure = "stage_sigma_ps"
values = [1.6, 2.0, 2.4, 2.8]

[arbiter_offset]
figure = "offset_sigma_ps"
values = [1.5, 1.9, 2.5, 3.3]
