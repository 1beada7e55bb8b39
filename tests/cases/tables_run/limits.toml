# Corners and a few rows of signoff/jarrah_loop.limits.toml, with two samples a corner
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "ota1_gain"
figure = "ota1_loop.dc_gain_db"
min = 60
unit = "dB"
about = "First OTA DC gain with its integrator load (X)"

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 80
unit = "ns"
about = "First integrator settling to 0.05% after a full-scale feedback step (X)"

[[spec]]
name = "offset_after_trim"
figure = "trim.offset_after_mv"
max = 1.5
unit = "mV"
samples = 2
corners = ["tt", "ss_hot", "ss_cold", "ff_cold"]
about = "Input offset after the start-up search, 40 mismatch samples (M)"

[[spec]]
name = "offset_before_trim"
figure = "trim.offset_before_mv"
stretch = true
unit = "mV"
samples = 2
corners = ["tt", "ss_hot", "ss_cold", "ff_cold"]
about = "Input offset before trim, reported (T)"

[[spec]]
name = "agreement"
figure = "agreement.agreement_pct"
max = 0.5
unit = "%FS"
about = "Model against transistors on the weighted mean, 0.3 V DC at mid-code (M, T)"

[[spec]]
name = "sndr_m4"
figure = "model.sndr_m4_db"
min = 81
stretch = true
unit = "dB"
about = "SNDR in 20 kHz at -4 dBFS (M)"

[[spec]]
name = "ntf_peak"
figure = "model.ntf_peak_gain"
max = 2.2
stretch = true
about = "NTF peak gain from extracted-integrator coefficients (X)"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the self-checking logic bench runs the RTL and the model in Icarus, so no transistor corner bears on it"
about = "Start-up logic bench failures around the model"

[[spec]]
name = "flow_setup_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow reports this slack at its slow corner with a 5% derate"
about = "Setup slack, slow corner, 5% derate"
