kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "delay_od20"
figure = "delay.td_od20_ns"
max = 6
unit = "ns"

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 40
unit = "uA"

[[spec]]
name = "delay_od5"
figure = "delay_small.td_od5_ns"
max = 15
unit = "ns"
stretch = true

[[spec]]
name = "delay_od10"
figure = "delay_small.td_od10_ns"
max = 8
unit = "ns"
stretch = true
