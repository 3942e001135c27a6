* noise-free driving points @STRUCTURE@
.include @HEADER@
@NETLISTS@
@PAIR@
* STRUCTURE
Vsupply vpwr 0 @VDD@
Vvictim vin 0 pulse(@VICTIM_FROM@ @VICTIM_FROM@ 0 @VICTIM_RAMP@ @VICTIM_RAMP@ 1 2)
Vaggressor ain 0 pulse(@AGGRESSOR_FROM@ @AGGRESSOR_FROM@ 0 @AGGRESSOR_RAMP@ @AGGRESSOR_RAMP@ 1 2)
@VICTIM@
@AGGRESSOR@
Xpair vn vf an af coupled_pair
@VICTIM_RECEIVER@
@AGGRESSOR_RECEIVER@
.option noinit

.control
set wr_singlescale
let transients = 0

* VICTIM ALONE
* The aggressor input stays at its starting rail
alter @vvictim[pulse] = [ @VICTIM_FROM@ @VICTIM_TO@ @LEAD@ @VICTIM_RAMP@ @VICTIM_RAMP@ 1 2 ]
alter @vaggressor[pulse] = [ @AGGRESSOR_FROM@ @AGGRESSOR_FROM@ 0 @AGGRESSOR_RAMP@ @AGGRESSOR_RAMP@ 1 2 ]
tran @STEP@ @QUIET_STOP@ 0 @MAX_STEP@
let transients = transients + 1
wrdata victim_alone.txt v(vn)
destroy all

* AGGRESSOR ALONE
* The victim input stays at its starting rail, as the estimator holds the victim line by its
* driver's resistance at the start of its edge
alter @vvictim[pulse] = [ @VICTIM_FROM@ @VICTIM_FROM@ 0 @VICTIM_RAMP@ @VICTIM_RAMP@ 1 2 ]
alter @vaggressor[pulse] = [ @AGGRESSOR_FROM@ @AGGRESSOR_TO@ @LEAD@ @AGGRESSOR_RAMP@ @AGGRESSOR_RAMP@ 1 2 ]
tran @STEP@ @QUIET_STOP@ 0 @MAX_STEP@
let transients = transients + 1
wrdata aggressor_alone.txt v(an)
destroy all
print transients
.endc
.end
