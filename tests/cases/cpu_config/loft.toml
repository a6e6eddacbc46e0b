include = ["cpu_config/parts.toml"]

[[bench]]
name = "bias"
deck = "benches/bias.sp"
