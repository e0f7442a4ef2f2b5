* comparator decisions at full scale
.include ../cells/comparator.spice
.param vdd=1.8 vref=1.2 vcm=0.6
.param vstep={vref} period=1428.6n half=714.3n start=200n

* supplies
Vdd vdd 0 {vdd}
Vcmp vddc 0 {vdd}

* clock through a kit buffer
Vclk clkin 0 PULSE(0 {vdd} {start} 1n 1n {half-1n} {period})
Xck clkin 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_2

* input sign alternates between the full-scale extremes, one input at ground and the other at
* 2*vcm, starting negative, and changes at the falling edges. The input device on the lower input
* then clamps the tail, and so every set node, at its lowest.
Vdiff diff 0 PULSE({-vstep} {vstep} {start+half} 10n 10n {period-10n} {2*period})
Bp srcp 0 V={vcm}+v(diff)/2
Bn srcn 0 V={vcm}-v(diff)/2
Rp srcp inp 10k
Rn srcn inn 10k
Ctp inp 0 5.5p
Ctn inn 0 5.5p

* expected decision, held from just after each rising edge
Vexp expect 0 PULSE(-1 1 {start+period+5n} 1n 1n {period-1n} {2*period})

* comparator and its loads
Xdut inp inn ck outp outn vddc 0 comparator
Xlp outp 0 0 vdd vdd lp sky130_fd_sc_hd__buf_1
Xln outn 0 0 vdd vdd ln sky130_fd_sc_hd__buf_1

* The DC solution leaves the NOR latch metastable, a state that no powered latch holds, and its
* resolution at the first clock edge kicks the set nodes. The latch starts in the state opposite
* to the first expected decision instead, so that the first decision must flip it.
.ic v(outp)={vdd} v(outn)=0

.save v(vdd) v(ck) v(outp) v(outn) v(expect)

.control
echo "running six decisions at full scale"
tran 0.5n 8771.6n
let vhigh = 0.8*v(vdd)[0]
let vlow = 0.2*v(vdd)[0]

* flag every time point of a reset half where the outputs are not the expected complementary pair
* A wrong decision is flagged too, because the expected value follows the input sign.
let reset = v(ck) lt v(vdd)[0]/2
let pos = (v(outp) gt vhigh) and (v(outn) lt vlow) and (v(expect) gt 0)
let neg = (v(outn) gt vhigh) and (v(outp) lt vlow) and (v(expect) lt 0)
let bad = reset and not (pos or neg)

* count the reset halves with a flagged point
* The loop repeats the deck's timing, because .control cannot read .param values.
let overdrive_errors = 0
let k = 0
while k < 6
  let from = 200e-9 + k*1428.6e-9 + 700e-9
  let to = 200e-9 + (k + 1)*1428.6e-9 + 2e-9
  let window = (time gt from) and (time lt to)
  let overdrive_errors = overdrive_errors + vecmax(bad and window)
  let k = k + 1
end
print overdrive_errors
.endc
.end
