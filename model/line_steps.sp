* top-plate steps of controller lines
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @CORE@

* KLU gave the same steps within 10 nV in three quarters of the time, and device bypass
* below the tolerances cuts the time again.
.option klu bypass=1

* supplies
* The nodes are not named after the parameters, because ngspice replaces such names
* on long instance lines.
vvdd avdd 0 {vdd}
vvdl dvdd 0 {vdd}

* Vref and Vcm through 1 kOhm, with 100 pF of kit MIM on each pin
vvref refsrc 0 {vref}
vvcm cmsrc 0 {vcm}
rref refsrc avref 1k
rcm cmsrc avcm 1k
xdecref avref 0 sky130_fd_pr__cap_mim_m3_1 w=223 l=223
xdeccm avcm 0 sky130_fd_pr__cap_mim_m3_1 w=223 l=223

* inputs at vcm
vsrcp vinp 0 {vcm}
vsrcn vinn 0 {vcm}

* control lines, each through a buf_1 output resistance
@LINES@

* converter
@CORE_INSTANCE@
@EXTRA@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(top_p) v(top_n)
echo "@NAME@: @SLOTS@ slots"
tran 1n @STOP@ 0 @MAXSTEP@
wrdata @NAME@.dat v(top_p) v(top_n)
.endc
.end
