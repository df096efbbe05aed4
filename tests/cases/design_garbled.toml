# M1 has a garbled finger count.
name = "trig"
topology = "ct3_first"

[bias]
ibias_ua = 2.0
tail_ua = 14.0
k = 1.0
alpha = 1.3

[device.MB]
model = "pfet_01v8_lvt"
w = 1.0
l = 1.0
nf = 2

[device.M5]
model = "pfet_01v8_lvt"
w = 1.0
l = 1.0
nf = 14

[device.M1]
model = "pfet_01v8_lvt"
w = 5.0
l = 1.0
nf = 8x

[device.M2]
model = "pfet_01v8_lvt"
w = 5.0
l = 1.0
nf = 8

[device.M3]
model = "nfet_01v8_lvt"
w = 4.0
l = 2.0
nf = 2

[device.M4]
model = "nfet_01v8_lvt"
w = 4.0
l = 2.0
nf = 2

[device.M8]
model = "nfet_01v8_lvt"
w = 4.0
l = 2.0
nf = 2

[device.M9]
model = "nfet_01v8_lvt"
w = 4.0
l = 2.0
nf = 2

[device.M10]
model = "pfet_01v8_lvt"
w = 1.0
l = 0.5
nf = 1

[device.M11]
model = "pfet_01v8_lvt"
w = 1.0
l = 0.5
nf = 1

[device.M12]
model = "pfet_01v8_lvt"
w = 1.3
l = 0.5
nf = 1

[device.M13]
model = "pfet_01v8_lvt"
w = 1.3
l = 0.5
nf = 1

[device.M14]
model = "nfet_01v8"
w = 0.42
l = 0.15
nf = 1

[device.M15]
model = "pfet_01v8"
w = 0.84
l = 0.15
nf = 1

[device.M16]
model = "nfet_01v8"
w = 1.0
l = 0.15
nf = 1

[device.M17]
model = "pfet_01v8"
w = 2.0
l = 0.15
nf = 1
