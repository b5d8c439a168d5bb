# Training at the fast hot crossings

Written by `make training-crossings`, which ran the blocks bench of signoff/crossed.toml at ff_hot_high and ff_hot_low one after the other, from commit 8db32c7, started 2026-12-21 17:27 UTC. Each corner's tables train the logic on the model as in the blocks bench at tt, ss and ff, and the logic bench checks bring-up on the typed figures generated from them.

## ff_hot_high

Exit status 0. Typed figures in tests/cases/logic/ff_hot_high.txt: written.

| Figure | Name | Value |
|---|---|---|
| training failures | training_failures | 0 steps |
| truncated window flag | training_truncated | 0 |
| STATUS register | bringup_status | 0 |
| ZQ code | zq_code | 19 |
| reference code | vref_code | 32 |
| delay code | delay_code | 131 |
| insertion step in use | insertion_step | 1 |
| trim code, rising slicer | trim_rise_code | 32 |
| trim code, falling slicer | trim_fall_code | 32 |
| insertion step, rising clock | insertion_step_rise_ps | 572.183 ps |
| delay range, rising clock | delay_rise_range_ps | 1287.85 ps |
| eye height after training | model_eye_height_mv | 846.576 mV |
| eye width after training | model_eye_width_ui | 0.948027 UI |
| width scan reached a code end | model_eye_width_truncated | 0 |
| PRBS errors of the long run | model_errors | 0 bits |
| PRBS bits of the long run | model_bits | 8.00102e+06 bits |
| pull-down at the ZQ code | ron_pulldown_ohm | 39.8742 ohm |
| model CPU time | model_cpu_s | 12.5518 s |
| bench CPU time | cpu_s | 429.3 s |

## ff_hot_low

Exit status 0. Typed figures in tests/cases/logic/ff_hot_low.txt: written.

| Figure | Name | Value |
|---|---|---|
| training failures | training_failures | 0 steps |
| truncated window flag | training_truncated | 1 |
| STATUS register | bringup_status | 32 |
| ZQ code | zq_code | 19 |
| reference code | vref_code | 32 |
| delay code | delay_code | 177 |
| insertion step in use | insertion_step | 0 |
| trim code, rising slicer | trim_rise_code | 32 |
| trim code, falling slicer | trim_fall_code | 32 |
| insertion step, rising clock | insertion_step_rise_ps | 666.747 ps |
| delay range, rising clock | delay_rise_range_ps | 1458.21 ps |
| eye height after training | model_eye_height_mv | 763.542 mV |
| eye width after training | model_eye_width_ui | 0.88569 UI |
| width scan reached a code end | model_eye_width_truncated | 1 |
| PRBS errors of the long run | model_errors | 0 bits |
| PRBS bits of the long run | model_bits | 8.00102e+06 bits |
| pull-down at the ZQ code | ron_pulldown_ohm | 40.1682 ohm |
| model CPU time | model_cpu_s | 12.2147 s |
| bench CPU time | cpu_s | 404.3 s |
