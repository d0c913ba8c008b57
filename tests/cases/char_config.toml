include = "tests/cases/char_config_limits.toml"

[library]
bias    = {VB = "open"}
fixture = "xbias sab_iref VB sab_vcc VEE sab_bias_ref"

[[corner]]
name = "tt"
lib  = ["lib/sab_tt.lib"]

[[cell]]
name   = "sab_cml_buf_x1"
ports  = "A A_N Y Y_N VB VCC VEE"
levels = {A = ["vdd - 0.30", "vdd"]}

[[cell]]
name    = "sab_bias_ref"
fixture = ""
