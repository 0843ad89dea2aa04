include = "signoff/biquad.limits.toml"

# Kit mismatch draws, one instance with m against separate instances:
# signoff sim tests/cases/mismatch_draws.toml draws --corner tt --samples 60
[library]
cells = []

[[bench]]
name = "draws"
deck = "tests/cases/mismatch_draws.sp"
