* daecal whole converter: calibrate, read and force the codes, convert eight DC inputs
.include ../cells/daecal_core.spice
.include ../cells/sampler.spice
.include ../cells/comparator.spice
.include ../cells/main_driver.spice
.include ../cells/cdac_driver.spice
.include ../cells/cap_array.spice
.include ../cells/cdac_reset.spice
.include convert_io.inc

* KLU, and device bypass below the tolerances, cut the run's time by a third.
.option klu bypass=1

.param vdd=1.8 vref=1.2 vcm=0.6
.param tclk=1428.6n t0=1u
.param tmode_on={t0+176.6*tclk} tmode_off={t0+238.6*tclk}
.param tfirst={t0+242*tclk} tconv={14*tclk}
.csparam tstop={t0+368*tclk}

* eight differential inputs, each 16 codes from a C5 transition, then a step to near -full scale
.param vd1=-0.86133 vd2=-0.63633 vd3=-0.41133 vd4=-0.18633
.param vd5=0.18867 vd6=0.41367 vd7=0.63867 vd8=0.86367 vd9=-1.17

* supplies and references
* The nodes are not named after the parameters, because ngspice replaces such names
* on long instance lines.
vvdd avdd 0 {vdd}
vvdc acmp 0 {vdd}
vvdl dvdd 0 {vdd}

* Vref and Vcm from an on-chip reference of 1 kOhm output impedance, with the 100 pF that the
* converter needs at each pin (kit MIM, 223 um x 223 um)
vvref refsrc 0 {vref}
vvcm cmsrc 0 {vcm}
rref refsrc avref 1k
rcm cmsrc avcm 1k
xdecref avref 0 sky130_fd_pr__cap_mim_m3_1 w=223 l=223
xdeccm avcm 0 sky130_fd_pr__cap_mim_m3_1 w=223 l=223

* clock, reset and test mode, 2 ns edges
vclk clk_a 0 pulse(0 {vdd} {t0} 2n 2n {tclk/2-2n} {tclk})
vrst rst_a 0 pwl(0 0 {t0+2.6*tclk} 0 {t0+2.6*tclk+2n} {vdd})
vtmode tmode_a 0 pwl(0 0 {tmode_on} 0 {tmode_on+2n} {vdd} {tmode_off} {vdd} {tmode_off+2n} 0)

* input, each level changed halfway through a conversion, 1 kOhm source
.param tc1={tfirst+7*tclk} tc2={tc1+tconv} tc3={tc2+tconv} tc4={tc3+tconv}
.param tc5={tc4+tconv} tc6={tc5+tconv} tc7={tc6+tconv} tc8={tc7+tconv} tr=100n
vsp sp 0 pwl(0 {vcm+vd1/2} {tc1} {vcm+vd1/2} {tc1+tr} {vcm+vd2/2} {tc2} {vcm+vd2/2} {tc2+tr} {vcm+vd3/2}
+ {tc3} {vcm+vd3/2} {tc3+tr} {vcm+vd4/2} {tc4} {vcm+vd4/2} {tc4+tr} {vcm+vd5/2} {tc5} {vcm+vd5/2}
+ {tc5+tr} {vcm+vd6/2} {tc6} {vcm+vd6/2} {tc6+tr} {vcm+vd7/2} {tc7} {vcm+vd7/2} {tc7+tr} {vcm+vd8/2}
+ {tc8} {vcm+vd8/2} {tc8+tr} {vcm+vd9/2})
vsn sn 0 pwl(0 {vcm-vd1/2} {tc1} {vcm-vd1/2} {tc1+tr} {vcm-vd2/2} {tc2} {vcm-vd2/2} {tc2+tr} {vcm-vd3/2}
+ {tc3} {vcm-vd3/2} {tc3+tr} {vcm-vd4/2} {tc4} {vcm-vd4/2} {tc4+tr} {vcm-vd5/2} {tc5} {vcm-vd5/2}
+ {tc5+tr} {vcm-vd6/2} {tc6} {vcm-vd6/2} {tc6+tr} {vcm-vd7/2} {tc7} {vcm-vd7/2} {tc7+tr} {vcm-vd8/2}
+ {tc8} {vcm-vd8/2} {tc8+tr} {vcm-vd9/2})
rsp sp vinp 1k
rsn sn vinn 1k

* converter, C8 of both halves made 1.5% large (3.84 units)
xcore vinp vinn top_p top_n c8_p c8_n trk pre cmpclk up_p9 up_p8 up_p7 up_p6 up_p5 up_p4 up_p3
+ up_p2 up_p1 up_p0 dn_p9 dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0 up_n9 up_n8
+ up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0 dn_n9 dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3
+ dn_n2 dn_n1 dn_n0 cd_p30 cd_p29 cd_p28 cd_p27 cd_p26 cd_p25 cd_p24 cd_p23 cd_p22 cd_p21 cd_p20
+ cd_p19 cd_p18 cd_p17 cd_p16 cd_p15 cd_p14 cd_p13 cd_p12 cd_p11 cd_p10 cd_p9 cd_p8 cd_p7 cd_p6
+ cd_p5 cd_p4 cd_p3 cd_p2 cd_p1 cd_p0 cd_n30 cd_n29 cd_n28 cd_n27 cd_n26 cd_n25 cd_n24 cd_n23
+ cd_n22 cd_n21 cd_n20 cd_n19 cd_n18 cd_n17 cd_n16 cd_n15 cd_n14 cd_n13 cd_n12 cd_n11 cd_n10
+ cd_n9 cd_n8 cd_n7 cd_n6 cd_n5 cd_n4 cd_n3 cd_n2 cd_n1 cd_n0 ctu_p4 ctu_p3 ctu_p2 ctu_p1 ctu_p0
+ ctd_p4 ctd_p3 ctd_p2 ctd_p1 ctd_p0 ctu_n4 ctu_n3 ctu_n2 ctu_n1 ctu_n0 ctd_n4 ctd_n3 ctd_n2
+ ctd_n1 ctd_n0 comp_p comp_n avdd acmp avref avcm dvdd 0 daecal_core
xmsb_p top_p c8_p sky130_fd_pr__cap_mim_m3_1 w=4.06 l=4.06
xmsb_n top_n c8_n sky130_fd_pr__cap_mim_m3_1 w=4.06 l=4.06

.control
* One thread a run: CI runs the corners and mismatch samples side by side, one a core.
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_a) v(pre) v(tmode_a) v(valid) v(caldone) v(testout) v(vinp) v(vinn) v(top_p) v(top_n) v(cmpclk) v(comp_p)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(avdd) v(avref) v(avcm) i(vvdd) i(vvdc) i(vvref) i(vvcm)
echo "convert: calibrating, shifting the codes and converting"
* The longest step, 50 ns, falls only in quiet stretches; every edge is stepped by the tolerances.
tran 2n $&tstop 0 50n
let clk = v(clk_a)
let pre = v(pre)
let tmode = v(tmode_a)
let vd = v(vinp) - v(vinn)
let topd = v(top_p) - v(top_n)
let topp = v(top_p)
let topn = v(top_n)
let vdd = v(avdd)
let vref = v(avref)
let vcm = v(avcm)
let ivdd = -i(vvdd)
let ivdc = -i(vvdc)
let ivref = -i(vvref)
let ivcm = -i(vvcm)
let cmpclk = v(cmpclk)
let compp = v(comp_p)
let testout = v(testout)
wrdata convert.dat clk pre caldone tmode testout valid vd topd topp topn cmpclk compp vdd ivdd ivdc vref ivref vcm ivcm
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
.endc
.end
