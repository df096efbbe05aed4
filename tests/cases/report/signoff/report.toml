include = "signoff/report.limits.toml"

[[bench]]
name = "delay"
deck = "out/trig/benches/delay.spice"

[[bench]]
name = "delay_small"
deck = "out/trig/benches/delay_small.spice"
may_fail = ["td_od5_ns", "td_od10_ns", "td_od30_ns", "td_4pe_od20_ns", "td_4pe_od50_ns"]

[[bench]]
name = "supply"
deck = "out/trig/benches/supply.spice"

[[spec]]
name = "delay_od20_mismatch"
figure = "delay.td_od20_ns"
max = 6
samples = 2
unit = "ns"
