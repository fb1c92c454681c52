* ring impulse sensitivity: small charge kicks into CKP across the cycle

.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/ring.spice
.include ring_setup.spice
.option num_threads=1 method=trap klu

ikick 0 ckp pwl(@KICKS@)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@
let diff = v(ckp) - v(ckn)
wrdata kicks.txt diff
.endc
.end
