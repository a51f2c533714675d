include = "tests/cases/figures_modulator.limits.toml"

[[spec]]
name = "cmfb_start_extremes"
figure = "integrator_start.cm_error_mv"
max = 50
unit = "mV"
corners = ["ss_hot", "ff_cold"]

[[spec]]
name = "near_zero_count"
figure = "model_match.ideal_error"
max = 3
corners = ["tt"]
at = {vin = [0.495]}

[[spec]]
name = "logic_setup"
figure = "logic_flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
