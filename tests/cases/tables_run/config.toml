# A few benches and rows of signoff/jarrah_loop.toml around the rows of limits.toml
name = "jarrah_loop"
include = "tests/cases/tables_run/limits.toml"

[[bench]]
name = "logic"
command = "tclsh benches/logic.tcl"
no_corners = "the start-up logic and the loop model run in Icarus, where no transistor corner bears on them"

[[bench]]
name = "flow"
command = "bash flow/flow.sh"
no_corners = "the stock OpenROAD flow times startup_cal at its own slow and fast Liberty corners"

[[spec]]
name = "trim_path_code0"
figure = "trim_path.mean_code0_pct"
min = -2.6
max = -0.8
unit = "%FS"
corners = ["tt"]
reason = "a swapped or dead trim or cal control is wiring, the same at every corner"
about = "Bitstream mean with cal = 1 at code 0, near -1.72 % (T)"

[[spec]]
name = "cal_short"
figure = "trim.cal_deviation_mv"
max = 0.1
unit = "mV"
corners = ["ss_cold"]
reason = "the bootstrapped cal switch is weakest at slow and cold, the corner of design review R2"
about = "Worst distance of a Cs1 bottom plate from vcm as Cs1 is sampled with cal = 1, nominal (T)"

# at three corners here, where the project runs it at tt alone
[[spec]]
name = "trim_path_code31"
figure = "trim_path.mean_code31_pct"
min = 0.8
max = 2.6
unit = "%FS"
corners = ["tt", "ss_hot", "ss_cold"]
reason = "a swapped or dead trim or cal control is wiring, the same at every corner"
about = "Bitstream mean with cal = 1 at code 31, near +1.72 % (T)"
