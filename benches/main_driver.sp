* main_driver settling testbench
.include ../cells/main_driver.spice
.include ../cells/sampler.spice
.param vdd=1.8 vref=1.2 vcm=0.6

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vcm vcm 0 {vcm}

* logic through a gate output resistance
* Track 200-1000 ns on 1.2 V, vref 2000-3000 ns, ground 4000-5000 ns, track 6000-7000 ns on 0 V.
* trk stays low for the first 200 ns, so that the sampler charges its boost capacitor.
Vtrk trks 0 pwl(0 0 200n 0 200.5n {vdd} 1000n {vdd} 1000.5n 0 6000n 0 6000.5n {vdd} 7000n {vdd} 7000.5n 0)
Vup ups 0 pwl(0 0 2000n 0 2000.5n {vdd} 3000n {vdd} 3000.5n 0)
Vdn dns 0 pwl(0 0 4000n 0 4000.5n {vdd} 5000n {vdd} 5000.5n 0)
Rtrk trks trk 3k
Rup ups up 3k
Rdn dns dn 3k

* input, and the sampler that bootstraps the input switches' gate
Vin vin 0 pwl(0 1.2 5500n 1.2 5501n 0)
Xsampler vin bst top trk trk vcm vdd 0 sampler
Ctop top 0 5.5p
Cbst bst 0 10f

* device and C8 line
Xdut up dn trk bst vin out vref vcm vdd 0 main_driver
Cline out 0 2.4p

* the other drivers of the half, idle at Vcm, as the rest of the sampler's load
X8 0 0 trk bst vin l8 vref vcm vdd 0 main_driver k=4
X7 0 0 trk bst vin l7 vref vcm vdd 0 main_driver k=2
X6 0 0 trk bst vin l6 vref vcm vdd 0 main_driver
X5 0 0 trk bst vin l5 vref vcm vdd 0 main_driver
X4 0 0 trk bst vin l4 vref vcm vdd 0 main_driver
X3 0 0 trk bst vin l3 vref vcm vdd 0 main_driver
X2 0 0 trk bst vin l2 vref vcm vdd 0 main_driver
X1 0 0 trk bst vin l1 vref vcm vdd 0 main_driver
X0 0 0 trk bst vin l0 vref vcm vdd 0 main_driver
C8 l8 0 2.4p
C7 l7 0 1.2p
C6 l6 0 0.6p
C5 l5 0 0.3p
C4 l4 0 0.15p
C3 l3 0 75f
C2 l2 0 37f
C1 l1 0 19f
C0 l0 0 9.3f

* ideal level after each edge
Vgoal goal 0 pwl(0 1.2 1000n 1.2 1000.1n 0.6 2000n 0.6 2000.1n 1.2 3000n 1.2 3000.1n 0.6
+ 4000n 0.6 4000.1n 0 5000n 0 5000.1n 0.6 6000n 0.6 6000.1n 0 7000n 0 7000.1n 0.6)

.control
save v(out) v(goal)
* Steps of up to 5 ns between edges; every edge is stepped by the tolerances.
tran 0.1n 8000n 0 5n
let error = abs(v(out) - v(goal))
meas tran t_track_hi when error=0.29m cross=last from=1000n to=1990n
meas tran t_up when error=0.29m cross=last from=2000n to=2990n
meas tran t_up_back when error=0.29m cross=last from=3000n to=3990n
meas tran t_down when error=0.29m cross=last from=4000n to=4990n
meas tran t_down_back when error=0.29m cross=last from=5000n to=5990n
meas tran t_track_lo when error=0.29m cross=last from=7000n to=7990n
let settle_vref_ns = (t_up - 2000n) * 1e9
let settle_ground_ns = (t_down - 4000n) * 1e9
let settle_input_ns = max(t_track_hi - 1000n, t_track_lo - 7000n) * 1e9
let settle_back_ns = max(t_up_back - 3000n, t_down_back - 5000n) * 1e9
let settle_ns = max(max(settle_vref_ns, settle_ground_ns), max(settle_input_ns, settle_back_ns))
print settle_vref_ns settle_ground_ns settle_input_ns settle_back_ns settle_ns
.endc
.end
