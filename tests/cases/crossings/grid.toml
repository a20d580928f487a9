# a crossings configuration of two points for the table's tests
kind = "models"
kit = "sky130"
include = "tests/cases/crossings/parts.toml"

[models]
no_liberty = "test case, no timing"

[[corner]]
name = "fs_hot_high"
process = "fs"
vdd = 1.98
temp = 85

[[corner]]
name = "ss_trim"
process = "ss"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[spec]]
name = "startup_chaos"
figure = "startup.chaos_pp_mv"
min = 100
unit = "mV"
about = "chaotic state peak to peak in the last microsecond of the 5 us after the supply ramp, transistors"

[[spec]]
name = "ring_duty"
figure = "ring.duty_pct"
min = 49
max = 51
unit = "%"
about = "ring duty cycle at the sampler D pin, transistors"
