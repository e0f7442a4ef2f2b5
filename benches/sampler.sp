* sampler tracking testbench
.include ../cells/sampler.spice
.include ../cells/main_driver.spice
.param vdd=1.8 vref=1.2 vcm=0.6

* one array half on the sampler
.subckt half src trk pre up dn vdd vref vcm
Rsrc src vin 1k
Xs vin bst top trk pre vcm vdd 0 sampler
Cbst bst 0 10f
X8 up dn trk bst vin l8 vref vcm vdd 0 main_driver
X7 up dn trk bst vin l7 vref vcm vdd 0 main_driver
X6 up dn trk bst vin l6 vref vcm vdd 0 main_driver
X5 up dn trk bst vin l5 vref vcm vdd 0 main_driver
X4 up dn trk bst vin l4 vref vcm vdd 0 main_driver
X3 up dn trk bst vin l3 vref vcm vdd 0 main_driver
X2 up dn trk bst vin l2 vref vcm vdd 0 main_driver
X1 up dn trk bst vin l1 vref vcm vdd 0 main_driver
X0 up dn trk bst vin l0 vref vcm vdd 0 main_driver
Xd up dn trk bst vin ld vref vcm vdd 0 main_driver
C8 l8 top 2368f
C7 l7 top 1184f
C6 l6 top 592f
C5 l5 top 296f
C4 l4 top 148f
C3 l3 top 74f
C2 l2 top 37f
C1 l1 top 18.5f
C0 l0 top 9.25f
Cd ld top 9.25f
Cw8 l8 0 51.2f
Cw7 l7 0 25.6f
Cw6 l6 0 12.8f
Cw5 l5 0 6.4f
Cw4 l4 0 3.2f
Cw3 l3 0 1.6f
Cw2 l2 0 0.8f
Cw1 l1 0 0.4f
Cw0 l0 0 0.2f
Cwd ld 0 0.2f
Crest top 0 750f
.ends

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vcm vcm 0 {vcm}
Vpup vddp 0 pwl(0 0 100n 0 200n {vdd})

* logic, lines parked away from the input before the track
Vtrk trks 0 pwl(0 0 300n 0 301n {vdd})
Vup ups 0 pwl(0 {vdd} 280n {vdd} 281n 0)
Vdn dns 0 pwl(0 {vdd} 280n {vdd} 281n 0)
Rtrk trks trk 3k
Rup ups up 3k
Rdn dns dn 3k
Vzero zero 0 0

* inputs near 0, mid and full scale
Vlo lo 0 0.001
Vmi mi 0 0.6
Vhi hi 0 1.199
Xlo lo trk trk up zero vdd vref vcm half
Xmi mi trk trk zero dn vdd vref vcm half
Xhi hi trk trk zero dn vdd vref vcm half

* power-up, boost capacitor uncharged
* The supply starts at 0 V and rises 100 ns before the first track, with trk low as in reset.
Xpu hi trk trk zero zero vddp vref vcm half

.control
save v(xlo.l8) v(xmi.l8) v(xhi.l8) v(xpu.l8) v(xlo.top) v(xmi.top) v(xhi.top) v(xpu.top) v(xlo.bst) v(xhi.bst) v(xpu.bst)
* Steps of up to 5 ns between edges; every edge is stepped by the tolerances.
tran 0.2n 3200n 0 5n

* errors of the sampled line voltage, top to vcm included
meas tran elo find v(xlo.l8) at=3158n
meas tran emi find v(xmi.l8) at=3158n
meas tran ehi find v(xhi.l8) at=3158n
meas tran epu find v(xpu.l8) at=3158n
meas tran tlo find v(xlo.top) at=3158n
meas tran tmi find v(xmi.top) at=3158n
meas tran thi find v(xhi.top) at=3158n
meas tran tpu find v(xpu.top) at=3158n
meas tran ghi find v(xhi.bst) at=3158n
meas tran glo find v(xlo.bst) at=3158n
meas tran gpu find v(xpu.bst) at=3158n
meas tran gmax max v(xhi.bst)
meas tran ghold find v(xhi.bst) at=250n
let track_lo = abs((elo - tlo) - (0.001 - 0.6)) * 1000
let track_mi = abs((emi - tmi) - (0.6 - 0.6)) * 1000
let track_hi = abs((ehi - thi) - (1.199 - 0.6)) * 1000
let track_error_mv = max(track_lo, max(track_mi, track_hi))
let top_error_mv = max(abs(tlo - 0.6), max(abs(tmi - 0.6), abs(thi - 0.6))) * 1000
let first_track_error_mv = abs((epu - tpu) - (1.199 - 0.6)) * 1000
let gate_drive_v = min(ghi - 1.199, glo - 0.001)
let first_gate_drive_v = gpu - 1.199
let bst_max_v = gmax
let bst_hold_v = ghold

* time for the C8 line to come within 1/4 LSB
let slip_lo = abs(v(xlo.l8) - v(xlo.top) - (0.001 - 0.6))
let slip_hi = abs(v(xhi.l8) - v(xhi.top) - (1.199 - 0.6))
meas tran t_lo when slip_lo=0.59m cross=last from=301n to=3158n
meas tran t_hi when slip_hi=0.59m cross=last from=301n to=3158n
let track_settle_ns = (max(t_lo, t_hi) - 301n) * 1e9
print track_lo track_mi track_hi
print track_settle_ns track_error_mv top_error_mv first_track_error_mv gate_drive_v first_gate_drive_v bst_max_v bst_hold_v
.endc
.end
