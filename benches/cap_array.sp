* cap_array charge-redistribution testbench
.include ../cells/cap_array.spice
.include ../cells/cdac_reset.spice
.param vdd=1.8 vref=1.2 vcm=0.6

* supplies and reset
Vref vref 0 {vref}
Vcm vcm 0 {vcm}
Vrst rst 0 pwl(0 {vdd} 100n {vdd} 101n 0)

* Hold the top plate at vcm during reset, as the sampler does.
XMtop top rst vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampler top switch

* Step one line at a time, 100 ns apart from 200 ns.
Vbp0 bp0 0 pwl(0 0 200n 0 201n {vref})
Vbpd bpd 0 pwl(0 0 300n 0 301n {vref})
Vbp1 bp1 0 pwl(0 0 400n 0 401n {vref})
Vbp2 bp2 0 pwl(0 0 500n 0 501n {vref})
Vbp3 bp3 0 pwl(0 0 600n 0 601n {vref})
Vbp4 bp4 0 pwl(0 0 700n 0 701n {vref})
Vbp5 bp5 0 pwl(0 0 800n 0 801n {vref})
Vbp6 bp6 0 pwl(0 0 900n 0 901n {vref})
Vbp7 bp7 0 pwl(0 0 1000n 0 1001n {vref})
Vbp8 bp8 0 pwl(0 0 1100n 0 1101n {vref})
Vcd8_0 cd8_0 0 pwl(0 0 1200n 0 1201n {vref})
Vcd8_1 cd8_1 0 pwl(0 0 1300n 0 1301n {vref})
Vcd8_2 cd8_2 0 pwl(0 0 1400n 0 1401n {vref})
Vcd8_3 cd8_3 0 pwl(0 0 1500n 0 1501n {vref})
Vcd8_4 cd8_4 0 pwl(0 0 1600n 0 1601n {vref})
Vcd8_5 cd8_5 0 pwl(0 0 1700n 0 1701n {vref})
Vcd8_6 cd8_6 0 pwl(0 0 1800n 0 1801n {vref})
Vct8 ct8 0 pwl(0 {vcm} 1900n {vcm} 1901n {vref})
Vcd5_0 cd5_0 0 pwl(0 0 2000n 0 2001n {vref})
Vct5 ct5 0 pwl(0 {vcm} 2100n {vcm} 2101n {vref})
Vcd4_0 cd4_0 0 pwl(0 0 2200n 0 2201n {vref})
Vcd4_1 cd4_1 0 pwl(0 0 2300n 0 2301n {vref})
Vcd4_2 cd4_2 0 pwl(0 0 2400n 0 2401n {vref})
Vcd4_3 cd4_3 0 pwl(0 0 2500n 0 2501n {vref})
Vcd4_4 cd4_4 0 pwl(0 0 2600n 0 2601n {vref})
Vcd4_5 cd4_5 0 pwl(0 0 2700n 0 2701n {vref})
Vct4 ct4 0 pwl(0 {vcm} 2800n {vcm} 2801n {vref})

* park the other lines
Vcd7_5 cd7_5 0 0
Vcd7_4 cd7_4 0 0
Vcd7_3 cd7_3 0 0
Vcd7_2 cd7_2 0 0
Vcd7_1 cd7_1 0 0
Vcd7_0 cd7_0 0 0
Vcd6_5 cd6_5 0 0
Vcd6_4 cd6_4 0 0
Vcd6_3 cd6_3 0 0
Vcd6_2 cd6_2 0 0
Vcd6_1 cd6_1 0 0
Vcd6_0 cd6_0 0 0
Vcd5_5 cd5_5 0 0
Vcd5_4 cd5_4 0 0
Vcd5_3 cd5_3 0 0
Vcd5_2 cd5_2 0 0
Vcd5_1 cd5_1 0 0
Vct7 ct7 0 {vcm}
Vct6 ct6 0 {vcm}

Xarray top bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd
+ cd8_6 cd8_5 cd8_4 cd8_3 cd8_2 cd8_1 cd8_0 cd7_5 cd7_4 cd7_3 cd7_2 cd7_1 cd7_0
+ cd6_5 cd6_4 cd6_3 cd6_2 cd6_1 cd6_0 cd5_5 cd5_4 cd5_3 cd5_2 cd5_1 cd5_0
+ cd4_5 cd4_4 cd4_3 cd4_2 cd4_1 cd4_0 ct8 ct7 ct6 ct5 ct4 x8 x7 x6 x5 x4 0 cap_array
Xreset x8 x7 x6 x5 x4 rst vcm 0 cdac_reset

.control
set num_threads=1
save v(top)
tran 1n 2900n
linearize v(top)
let top = v(top)

* top-plate steps, samples 1 ns apart, C0 first
let unit = top[295] - top[195]
let cd_units = (top[395] - top[295]) / unit
let c1_units = (top[495] - top[395]) / unit
let c2_units = (top[595] - top[495]) / unit
let c3_units = (top[695] - top[595]) / unit
let c4_units = (top[795] - top[695]) / unit
let c5_units = (top[895] - top[795]) / unit
let c6_units = (top[995] - top[895]) / unit
let c7_units = (top[1095] - top[995]) / unit
let c8_units = (top[1195] - top[1095]) / unit

* CDAC8 over codes 0 to 127, then its terminating unit
let cdac8_step_units = (top[1295] - top[1195]) / unit
let cdac8_range_units = (top[1895] - top[1195]) / unit / 2
let term8_units = (top[1995] - top[1895]) / unit

* CDAC5 bit 0 and terminating unit
let cdac5_step_units = (top[2095] - top[1995]) / unit
let term5_units = (top[2195] - top[2095]) / unit

* CDAC4 over codes 0 to 63, then its terminating unit
let cdac4_step_units = (top[2295] - top[2195]) / unit
let cdac4_range_units = (top[2795] - top[2195]) / unit / 2
let term4_units = (top[2895] - top[2795]) / unit
let total_units = 1.2 / unit
print c1_units c2_units c3_units c4_units c5_units c6_units c7_units c8_units cd_units
print cdac8_step_units cdac8_range_units term8_units cdac5_step_units term5_units
print cdac4_step_units cdac4_range_units term4_units total_units
.endc
.end
