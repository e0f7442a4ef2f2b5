* comparator input-referred noise estimate
.include ../cells/comparator.spice
.param vdd=1.8 vref=1.2 vcm=0.6
.param vstep=0.5m period=1428.6n half=714.3n start=200n

* supplies
Vdd vdd 0 {vdd}
Vcmp vddc 0 {vdd}

* clocked instance for the integration time
Vclk clkin 0 PULSE(0 {vdd} {start} 1n 1n {half-1n} {period})
Xck clkin 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_2
Vtp srcp 0 {vcm+vstep/2}
Vtn srcn 0 {vcm-vstep/2}
Rtp srcp inp 10k
Rtn srcn inn 10k
Ctp inp 0 5.5p
Ctn inn 0 5.5p
Xdut inp inn ck outp outn vddc 0 comparator
Xlp outp 0 0 vdd vdd lp sky130_fd_sc_hd__buf_1
Xln outn 0 0 vdd vdd ln sky130_fd_sc_hd__buf_1

* instance held in the integration phase
* The inductors set the drain bias and are open at the noise frequency, so the drain
* nodes integrate the pair's current as they do after the clock edge.
Vnp np 0 DC {vcm} AC 1
Vnn nn 0 {vcm}
Xint np nn vddc hp hn vddc 0 comparator
Vbias bias 0 0.2
* The inductors start at 1 nH and are raised to 1 MH only for the noise analysis,
* because so large an inductance stalls the transient at tight tolerances.
Lbp bias xint.dinp 1n
Lbn bias xint.dinn 1n
.nodeset v(xint.idle)={vdd}

.save v(vdd) v(ck) v(xdut.setp) v(xdut.setn) v(xdut.dinn)

* The result is an estimate, because ngspice's devices make no noise in a transient.
* The input-referred density of the held instance is taken at 1/(2*tint), the noise
* bandwidth of an integration window tint, and multiplied by the root of that bandwidth.
.control
echo "finding the integration time"
tran 0.2n 800n

* time from the clock edge until the higher set node reaches the latch threshold (about 0.4 V);
* setp is the one at the test's positive input, and the higher of the two is taken so that a
* comparator that decides the wrong way still gives its integration time
let vhalf = v(vdd)[0]/2
let sethi = v(xdut.setp)*(v(xdut.setp) ge v(xdut.setn)) + v(xdut.setn)*(v(xdut.setp) lt v(xdut.setn))
meas tran tint TRIG v(ck) VAL=$&vhalf RISE=1 TARG sethi VAL=0.4 RISE=1
meas tran tedge WHEN v(ck)=$&vhalf RISE=1

* bias the drains at their voltage halfway through the window
let tmid = tedge + tint/2
meas tran vmid FIND v(xdut.dinn) AT=$&tmid
alter vbias dc = $&vmid
alter lbp = 1meg
alter lbn = 1meg

* refer the noise to the input at the window's bandwidth
echo "running the noise analysis"
let fbw = 1/(2*tint)
let fbw2 = 1.01*fbw
save all
noise v(xint.dinn, xint.dinp) vnp lin 2 $&fbw $&fbw2
setplot noise1
let density = inoise_spectrum[0]
let noise_mv = 1e3*density*sqrt(tran1.fbw)
let tint_ns = tran1.tint*1e9
let density_nv = density*1e9
print tint_ns density_nv
print noise_mv
.endc
.end
