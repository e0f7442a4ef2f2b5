* terminal voltages of the sampler, drivers and input switches over two conversions
.include ../cells/sampler.spice
.include ../cells/main_driver.spice
.param vdd=1.8 vref=1.2 vcm=0.6
.param tclk=1428.6n t0=1u
.csparam tstop={t0+28.6*tclk}

* one array half with its own sampler, drivers as in the core
* The input comes through 1 kOhm with 100 pF at the pin, a stiff source that holds vin while
* the lines catch up with it, which is the worst case for the input switches.
.subckt half src trk pre up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ vdd vref vcm
Rsrc src vin 1k
Cpin vin 0 100p
Xs vin bst top trk pre vcm vdd 0 sampler
Cbst bst 0 10f
X8 up8 dn8 trk bst vin l8 vref vcm vdd 0 main_driver k=4
X7 up7 dn7 trk bst vin l7 vref vcm vdd 0 main_driver k=2
X6 up6 dn6 trk bst vin l6 vref vcm vdd 0 main_driver
X5 up5 dn5 trk bst vin l5 vref vcm vdd 0 main_driver
X4 up4 dn4 trk bst vin l4 vref vcm vdd 0 main_driver
X3 up3 dn3 trk bst vin l3 vref vcm vdd 0 main_driver
X2 up2 dn2 trk bst vin l2 vref vcm vdd 0 main_driver
X1 up1 dn1 trk bst vin l1 vref vcm vdd 0 main_driver
X0 up0 dn0 trk bst vin l0 vref vcm vdd 0 main_driver
Xd 0 0 trk bst vin ld vref vcm vdd 0 main_driver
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

* controller timing, each line through a buf_1 output resistance
* The lines start at a rail, as in a conversion aborted by test mode, and return to Vcm a cycle
* before the first track. C0 stays at its rail until the track starts, as after the check phase.
Vtrk trks 0 pwl(0 0 {t0+0.5*tclk} 0 {t0+0.5*tclk+1n} {vdd} {t0+3.5*tclk} {vdd} {t0+3.5*tclk+1n} 0
+ {t0+14.5*tclk} 0 {t0+14.5*tclk+1n} {vdd} {t0+17.5*tclk} {vdd} {t0+17.5*tclk+1n} 0)
Vpre pres 0 pwl(0 {vdd} {t0+3*tclk} {vdd} {t0+3*tclk+1n} 0 {t0+14*tclk} 0 {t0+14*tclk+1n} {vdd}
+ {t0+17*tclk} {vdd} {t0+17*tclk+1n} 0)
Vpark parks 0 pwl(0 {vdd} {t0-0.5*tclk} {vdd} {t0-0.5*tclk+1n} 0)
Vpark0 park0s 0 pwl(0 {vdd} {t0+0.5*tclk} {vdd} {t0+0.5*tclk+1n} 0)
Rtrk trks trk 3.9k
Rpre pres pre 3.9k
Rpark parks park 3.9k
Rpark0 park0s park0 3.9k

* each decision moves one line, C8 first, and the idle cycle returns them all
Vmove8 moves8 0 pulse(0 {vdd} {t0+4.5*tclk} 1n 1n {9*tclk} {14*tclk})
Vmove7 moves7 0 pulse(0 {vdd} {t0+5.5*tclk} 1n 1n {8*tclk} {14*tclk})
Vmove6 moves6 0 pulse(0 {vdd} {t0+6.5*tclk} 1n 1n {7*tclk} {14*tclk})
Vmove5 moves5 0 pulse(0 {vdd} {t0+7.5*tclk} 1n 1n {6*tclk} {14*tclk})
Vmove4 moves4 0 pulse(0 {vdd} {t0+8.5*tclk} 1n 1n {5*tclk} {14*tclk})
Vmove3 moves3 0 pulse(0 {vdd} {t0+9.5*tclk} 1n 1n {4*tclk} {14*tclk})
Vmove2 moves2 0 pulse(0 {vdd} {t0+10.5*tclk} 1n 1n {3*tclk} {14*tclk})
Vmove1 moves1 0 pulse(0 {vdd} {t0+11.5*tclk} 1n 1n {2*tclk} {14*tclk})
Vmove0 moves0 0 pulse(0 {vdd} {t0+12.5*tclk} 1n 1n {1*tclk} {14*tclk})
Rmove8 moves8 move8 3.9k
Rmove7 moves7 move7 3.9k
Rmove6 moves6 move6 3.9k
Rmove5 moves5 move5 3.9k
Rmove4 moves4 move4 3.9k
Rmove3 moves3 move3 3.9k
Rmove2 moves2 move2 3.9k
Rmove1 moves1 move1 3.9k
Rmove0 moves0 move0 3.9k

* input at the top of the range with the lines at ground before the track, and at the bottom
* with the lines at Vref; each conversion then takes its lines to the other rail
Vhigh high 0 1.2
Vlow low 0 0
Xhigh high trk pre move8 move7 move6 move5 move4 move3 move2 move1 move0
+ park park park park park park park park park0 vdd vref vcm half
Xlow low trk pre park park park park park park park park park0
+ move8 move7 move6 move5 move4 move3 move2 move1 move0 vdd vref vcm half

.control
set wr_singlescale
set wr_vecnames
* every node of the sampler and drivers
save v(trk) v(pre) v(park) v(park0) v(move8) v(move7) v(move6) v(move5) v(move4) v(move3)
+ v(move2) v(move1) v(move0) v(high) v(low) v(vdd) v(vref) v(vcm)
save v(xhigh.vin) v(xhigh.bst) v(xhigh.top) v(xhigh.l8) v(xhigh.l7) v(xhigh.l6) v(xhigh.l5)
+ v(xhigh.l4) v(xhigh.l3) v(xhigh.l2) v(xhigh.l1) v(xhigh.l0) v(xhigh.ld) v(xhigh.xs.trkb)
+ v(xhigh.xs.trkd) v(xhigh.xs.boost) v(xhigh.xs.low) v(xhigh.xs.off) v(xhigh.xs.ctl)
+ v(xhigh.x8.upb) v(xhigh.x8.n1) v(xhigh.x8.n2) v(xhigh.x8.mid) v(xhigh.x7.upb) v(xhigh.x7.n1)
+ v(xhigh.x7.n2) v(xhigh.x7.mid) v(xhigh.x6.upb) v(xhigh.x6.n1) v(xhigh.x6.n2) v(xhigh.x6.mid)
+ v(xhigh.x5.upb) v(xhigh.x5.n1) v(xhigh.x5.n2) v(xhigh.x5.mid) v(xhigh.x4.upb) v(xhigh.x4.n1)
+ v(xhigh.x4.n2) v(xhigh.x4.mid) v(xhigh.x3.upb) v(xhigh.x3.n1) v(xhigh.x3.n2) v(xhigh.x3.mid)
+ v(xhigh.x2.upb) v(xhigh.x2.n1) v(xhigh.x2.n2) v(xhigh.x2.mid) v(xhigh.x1.upb) v(xhigh.x1.n1)
+ v(xhigh.x1.n2) v(xhigh.x1.mid) v(xhigh.x0.upb) v(xhigh.x0.n1) v(xhigh.x0.n2) v(xhigh.x0.mid)
+ v(xhigh.xd.upb) v(xhigh.xd.n1) v(xhigh.xd.n2) v(xhigh.xd.mid)
save v(xlow.vin) v(xlow.bst) v(xlow.top) v(xlow.l8) v(xlow.l7) v(xlow.l6) v(xlow.l5) v(xlow.l4)
+ v(xlow.l3) v(xlow.l2) v(xlow.l1) v(xlow.l0) v(xlow.ld) v(xlow.xs.trkb) v(xlow.xs.trkd)
+ v(xlow.xs.boost) v(xlow.xs.low) v(xlow.xs.off) v(xlow.xs.ctl) v(xlow.x8.upb) v(xlow.x8.n1)
+ v(xlow.x8.n2) v(xlow.x8.mid) v(xlow.x7.upb) v(xlow.x7.n1) v(xlow.x7.n2) v(xlow.x7.mid)
+ v(xlow.x6.upb) v(xlow.x6.n1) v(xlow.x6.n2) v(xlow.x6.mid) v(xlow.x5.upb) v(xlow.x5.n1)
+ v(xlow.x5.n2) v(xlow.x5.mid) v(xlow.x4.upb) v(xlow.x4.n1) v(xlow.x4.n2) v(xlow.x4.mid)
+ v(xlow.x3.upb) v(xlow.x3.n1) v(xlow.x3.n2) v(xlow.x3.mid) v(xlow.x2.upb) v(xlow.x2.n1)
+ v(xlow.x2.n2) v(xlow.x2.mid) v(xlow.x1.upb) v(xlow.x1.n1) v(xlow.x1.n2) v(xlow.x1.mid)
+ v(xlow.x0.upb) v(xlow.x0.n1) v(xlow.x0.n2) v(xlow.x0.mid) v(xlow.xd.upb) v(xlow.xd.n1)
+ v(xlow.xd.n2) v(xlow.xd.mid)
tran 0.5n $&tstop 0 20n
wrdata device_voltage.dat all
.endc
.end
