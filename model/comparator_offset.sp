* comparator offset: comparators on a shared ramp, or each searching its own input
.include @HEADER@
.include @NETLIST@
.include @KIT@

* The flips matched those at the project's reltol of 1e-5 in half the time; chgtol is kept.
.option reltol=1e-4 klu

* supply and clock
* The clock is high for the middle half of each period, so that the input moves early in
* the reset phase and the decision is read late in it, while the latch holds.
vvdd avdd 0 {vdd}
vclk clkin 0 pulse(0 {vdd} @CLOCK_DELAY@ 2n 2n @CLOCK_HIGH@ @PERIOD@)

* One kit clock buffer serves every comparator. A buffer each made the run half as long again,
* and the clock is common to both sides of a comparator, so its edge moves no offset.
xck clkin 0 0 avdd avdd ck sky130_fd_sc_hd__clkbuf_2

@STIMULUS@

* comparators, each with its own output loads
@INSTANCES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @SAVES@
echo "@NAME@: @COUNT@ comparators, @STEPS@ clock periods"
tran @PERIOD@ @STOP@ 0 @MAXSTEP@@START@
linearize @VECTORS@
wrdata @NAME@.dat @VECTORS@
.endc
.end
