* region experiment @STRUCTURE@, @CIRCUIT@
.include @HEADER@
@NETLISTS@
@PAIR@
* STRUCTURE
Vsupply vpwr 0 @VDD@
@VICTIM_DRIVER@
@AGGRESSOR_DRIVER@
Xpair vn vf an af coupled_pair
@VICTIM_RECEIVER@
@AGGRESSOR_RECEIVER@
.option noinit

.control
set wr_singlescale
set wr_vecnames
let run = 0

* TRANSIENTS
* One transient for each value of the resistor, its waveforms written to a file named by circuit and run
foreach resistance @RESISTANCES@
  alter @RESISTOR@ = $resistance
  tran @STEP@ @STOP@ 0 @MAX_STEP@
  let run = run + 1
  wrdata @WAVE@$&run @VECTORS@
  echo "wave $&run resistance $resistance"
  destroy all
end
echo "waves done $&run"
.endc
.end
