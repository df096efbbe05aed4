# trig with its pair at L = 10 um, longer than the device tables reach (8 um).
name = "long_pair"
topology = "ct3"

[bias]
ibias_ua = 2.0
tail_ua = 20.0
ih_ua = 1.1
k = 2.0
kp = 2.0

# allowance for the wiring of each internal net, fF
[wiring]
S = 34.5
A = 28.0
B = 24.5
N = 19.5
C = 9.0
D = 4.5
H = 4.5
E = 5.0
VCL = 5.0
X = 1.0
F = 2.5
G = 2.5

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
l = 10.0
nf = 8

[device.M2]
model = "pfet_01v8_lvt"
w = 10.0
l = 10.0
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
w = 2.2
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
w = 4.0
l = 0.15
nf = 1

[device.M15]
model = "pfet_01v8_lvt"
w = 1.0
l = 1.0
nf = 1

[device.M16]
model = "nfet_01v8"
w = 0.42
l = 0.15
nf = 1

[device.M17]
model = "pfet_01v8_lvt"
w = 6.0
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
l = 4.2
nf = 1

# allowance for the coupling between nets that swing against each other, fF (Miller doubles its cost)
[coupling]
"C-E" = 0.6
"F-G" = 0.5
