# M1 has a garbled finger count.
name = "trig"
topology = "ct3"

[bias]
ibias_ua = 2.0
tail_ua = 20.0
ih_ua = 2.125
k = 2.0
kp = 2.0

# allowance for the wiring of each internal net, fF, from the first block's extraction
[wiring]
S = 40.0
A = 20.0
B = 20.0
N = 5.0
C = 9.0
D = 8.3
H = 3.0
E = 8.5
VCL = 3.0
X = 1.0
F = 3.0
G = 3.0

# allowance for the coupling between nets that swing against each other, fF
[coupling]
"C-E" = 1.0
"F-G" = 1.0

[device.MB]
model = "pfet_01v8_lvt"
w = 4.0
l = 1.0
nf = 2

[device.M5]
model = "pfet_01v8_lvt"
w = 4.0
l = 1.0
nf = 20

[device.M1]
model = "pfet_01v8_lvt"
w = 10.0
l = 0.5
nf = 8x

[device.M2]
model = "pfet_01v8_lvt"
w = 10.0
l = 0.5
nf = 8

[device.M3]
model = "nfet_01v8_lvt"
w = 1.1
l = 1.0
nf = 2

[device.M4]
model = "nfet_01v8_lvt"
w = 1.1
l = 1.0
nf = 2

[device.M7]
model = "pfet_01v8_lvt"
w = 4.0
l = 1.0
nf = 1

[device.M18]
model = "nfet_01v8_lvt"
w = 0.5
l = 4.0
nf = 1

[device.M19]
model = "nfet_01v8_lvt"
w = 1.175
l = 4.0
nf = 2

[device.M20]
model = "nfet_01v8_lvt"
w = 1.175
l = 4.0
nf = 2

[device.M8]
model = "nfet_01v8_lvt"
w = 1.1
l = 1.0
nf = 4

[device.M9]
model = "nfet_01v8_lvt"
w = 1.1
l = 1.0
nf = 2

[device.M10]
model = "pfet_01v8_lvt"
w = 0.75
l = 0.7
nf = 2

[device.M11]
model = "pfet_01v8_lvt"
w = 0.75
l = 0.7
nf = 4

[device.M6]
model = "pfet_01v8_lvt"
w = 4.25
l = 1.0
nf = 2

[device.M12]
model = "pfet_01v8_lvt"
w = 0.42
l = 0.35
nf = 2

[device.M13]
model = "pfet_01v8_lvt"
w = 0.42
l = 0.35
nf = 2

[device.M22]
model = "pfet_01v8_lvt"
w = 1.0
l = 1.0
nf = 1

[device.M23]
model = "nfet_01v8_lvt"
w = 1.0
l = 0.15
nf = 1

[device.M24]
model = "nfet_01v8_lvt"
w = 1.0
l = 0.15
nf = 1

[device.M21]
model = "nfet_01v8_lvt"
w = 0.42
l = 4.0
nf = 1

[device.M14]
model = "nfet_01v8_lvt"
w = 3.0
l = 0.15
nf = 1

[device.M15]
model = "pfet_01v8_lvt"
w = 2.0
l = 1.0
nf = 1

[device.M16]
model = "nfet_01v8"
w = 0.42
l = 0.15
nf = 1

[device.M17]
model = "pfet_01v8_lvt"
w = 3.0
l = 0.35
nf = 1

[device.M25]
model = "nfet_01v8"
w = 1.5
l = 0.15
nf = 2

[device.M26]
model = "pfet_01v8"
w = 0.42
l = 0.15
nf = 1

[device.M27]
model = "nfet_01v8"
w = 1.0
l = 0.15
nf = 1

[device.M28]
model = "pfet_01v8"
w = 2.5
l = 0.15
nf = 4

[device.M30]
model = "nfet_01v8"
w = 2.0
l = 0.15
nf = 2

[device.M29]
model = "nfet_01v8_lvt"
w = 0.42
l = 5.0
nf = 1
