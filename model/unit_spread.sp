* MIM unit spread
.include @HEADER@

* drive every unit from one AC source, each through its own ammeter
vdrive drive 0 dc 0 ac 1
@UNITS@

.control
set num_threads=1
set numdgt=10
save @SAVES@
echo "unit_spread: AC analysis at @FREQ@ Hz"
ac lin 1 @FREQ@ @FREQ@
@PRINTS@
.endc
.end
