include = "tests/cases/char_config_limits.toml"

[library]
fixture = "xbias } VB"

[[cell]]
name = "sab_cml_buf_x1"
