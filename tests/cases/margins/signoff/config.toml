include = "signoff/limits.toml"

[[spec]]
name = "kick"
figure = "kickback.shift_mv"
max = 0.5
unit = "mV"
about = "a row of the project's own configuration"
