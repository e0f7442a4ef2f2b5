* comparator
.subckt comparator inp inn clk outp outn vdd vss

* invert the clock
XCKP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four small gates
XCKN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives four small gates

* switch the tail current
XTAIL tail tailg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak inversion, integrates 32 ns at ff_hot (extracted)

* stop the tail once the latch has decided
* Without this the tail pulls the pair's source to vdd after every decision, and the pair's
* channel charge in strong inversion takes most of the energy. idle is precharged in reset and
* is discharged by whichever set node rises, so no path conducts once the decision is held.
XPRE idle clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 700 ns to precharge
XKEEP idle tailg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, holds idle against the set nodes' common-mode rise
XDSP idle setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, overcomes the keeper
XDSN idle setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, overcomes the keeper

* tailg = nand(clk, idle)
XTGP1 tailg clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the tail, the keeper and the NOR enables
XTGP2 tailg idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the tail, the keeper and the NOR enables
XTGN1 tailg clk tgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the tail, the keeper and the NOR enables
XTGN2 tgn idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the tail, the keeper and the NOR enables

* compare the inputs, two fingers a side
* Each side is 40 um2 of gate area, which puts the pair's offset near 3 mV (1 sigma).
XIP1 dinp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ offset, 40 um2 a side
XIP2 dinp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ offset, 40 um2 a side
XIN1 dinn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ offset, 40 um2 a side
XIN2 dinn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ offset, 40 um2 a side

* set the integration capacitance
XCIP dinp vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ 45 fF and 21 fF of wiring: noise 0.15 mV at 85 C, integration 32 ns at ff_hot (floor 27)
XCIN dinn vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ 45 fF and 21 fF of wiring: noise 0.15 mV at 85 C, integration 32 ns at ff_hot (floor 27)

* regenerate
* The side fed by the inn device rises first when inp is higher, so it is the set side (setp).
XLPP setp setn dinn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um2 keeps its offset share small
XLPN setn setp dinp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um2 keeps its offset share small
XLNP setp setn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for a small offset share
XLNN setn setp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for a small offset share

* reset low while clk is low
XRDP dinp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, reset takes 714 ns
XRDN dinn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, reset takes 714 ns
XRSP setp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, reset takes 714 ns
XRSN setn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, reset takes 714 ns

* hold the decision, outp = nor(setn, outn)
* Both set inputs sit low in reset, which is the NOR latch's hold state. A set node rises only
* as far as the tail, and with a large input the input device clamps the tail near the lower
* input plus its gate voltage: 0.96 V with the lower input at 0.22 V at ff_hot, where an even
* NOR's threshold is near 1 V. The NOR is ratioed, strong nfets on the set nodes against a
* weak pfet stack, so that it flips with its set input well below that. Its set nfets conduct
* only once tailg has risen, after the decision, so that the output held high does not sag as
* both set nodes rise in common during integration and kick the next decision.
XAP1 ap setn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, weak against the set nfets; drives one buf_1
XAP2 outp outn ap vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, weak against the set nfets; drives one buf_1
XAN1 outp setn an vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, flips the latch from a set node at the tail's clamp
XAE1 an tailg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XAN1, enables it once decided
XAN2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load

* hold the decision, outn = nor(setp, outp)
XBP1 bp setp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, weak against the set nfets; drives one buf_1
XBP2 outn outp bp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, weak against the set nfets; drives one buf_1
XBN1 outn setp bn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, flips the latch from a set node at the tail's clamp
XBE1 bn tailg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XBN1, enables it once decided
XBN2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load
.ends
