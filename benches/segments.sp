rppd unit segments of several lengths at one corner and temperature
.lib cornerRES.lib res_typ
.temp 27

* LENGTHS
* One segment of the parameter set's width per length, 0.1 V across each.
* The control note's segment lengths, the kit's minimum of 0.5 um among them.
.param w=0.5u
V050 s050 0 0.1
X050 s050 0 0 rppd w={w} l=0.5u b=0 m=1
V075 s075 0 0.1
X075 s075 0 0 rppd w={w} l=0.75u b=0 m=1
V100 s100 0 0.1
X100 s100 0 0 rppd w={w} l=1.0u b=0 m=1
V150 s150 0 0.1
X150 s150 0 0 rppd w={w} l=1.5u b=0 m=1
V200 s200 0 0.1
X200 s200 0 0 rppd w={w} l=2.0u b=0 m=1
V300 s300 0 0.1
X300 s300 0 0 rppd w={w} l=3.0u b=0 m=1
V500 s500 0 0.1
X500 s500 0 0 rppd w={w} l=5.0u b=0 m=1
V1000 s1000 0 0.1
X1000 s1000 0 0 rppd w={w} l=10.0u b=0 m=1

.control
op
let ohm_050 = 0.1 / -i(V050)
let ohm_075 = 0.1 / -i(V075)
let ohm_100 = 0.1 / -i(V100)
let ohm_150 = 0.1 / -i(V150)
let ohm_200 = 0.1 / -i(V200)
let ohm_300 = 0.1 / -i(V300)
let ohm_500 = 0.1 / -i(V500)
let ohm_1000 = 0.1 / -i(V1000)
print ohm_050 ohm_075 ohm_100 ohm_150 ohm_200 ohm_300 ohm_500 ohm_1000
.endc
.end
