# comparator.toml  sign-off configuration without a noise post script
[[bench]]
name = "noise"
deck = "benches/noise.sp"
