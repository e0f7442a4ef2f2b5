* comparator offset search: each comparator drives its own input by binary search
.include @HEADER@
.include @NETLIST@
.include @KIT@

* The flips matched those of the ramp deck, which matched the project's reltol of 1e-5; chgtol
* is kept.
.option reltol=1e-4 klu

* supply and clock
* The clock is high for the middle half of each period, so that the input moves early in the
* reset phase and the decision is read late in it, while the latch holds.
vvdd avdd 0 {vdd}
vclk clkin 0 pulse(0 {vdd} @CLOCK_DELAY@ 2n 2n @CLOCK_HIGH@ @PERIOD@)

* One kit clock buffer serves every comparator; the clock is common to both sides of a
* comparator, so its edge moves no offset.
xck clkin 0 0 avdd avdd ck sky130_fd_sc_hd__clkbuf_2

* Timing, common to every comparator (0 to 1 V): fl holds the flush input through the first
* period, strobe<i> samples decision i late in its period, en<i> adds its step from early in
* the next period.
@TIMING@

* Comparators, each with its output loads, one hold capacitor a decision and its own inputs.
* A hold charges through a current of 1 mS times the strobe (0.1 ns with 100 fF) and keeps its
* charge while the strobe is low; the 1 TOhm gives it a DC path.
@INSTANCES@

* The operating point of twenty latches, each at rest between its two states, failed to
* converge at ss_cold, so the run starts from zero (uic); the flush period settles every latch
* and hold before the first trial.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @SAVES@
echo "@NAME@: @COUNT@ comparators, @STEPS@ clock periods"
tran @PERIOD@ @STOP@ 0 @MAXSTEP@ uic
linearize @VECTORS@
wrdata @NAME@.dat @VECTORS@
.endc
.end
