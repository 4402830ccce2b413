include = "tests/cases/margins/limits.toml"

[[spec]]
name = "clear_release_wrong_sign"
figure = "pfd.clear_wrong_sign"
max = 0
unit = "comparisons"

[[spec]]
name = "clear_release_tracking"
figure = "pfd.clear_released_ok"
min = 16
unit = "releases"
