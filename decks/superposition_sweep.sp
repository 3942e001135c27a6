* superposition sweep @CASE@
@NETWORK@
.option noinit

.control
* State lives in the constant plot, made before the first tran, as in the crosstalk sweep deck
let half = @HALF@
let k = 0
let shift = 0
@STARTS@
let sweep_shift = 0
let sweep_near = 0
let sweep_far = 0
let transients = 0
compose shifts values @SHIFTS@
let count = length(shifts)
@ACTIVE@

while k < count
  let shift = shifts[k]
@MOVES@
  tran @STEP@ @STOP@ 0 @STEP@
  let transients = transients + 1
@MEASURES@
  destroy all
  print sweep_shift
@PRINTS@
  let k = k + 1
end
print transients
.endc
.end
