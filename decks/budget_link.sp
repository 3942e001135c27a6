* error budget @LINK@ @STRUCTURE@
@DRIVERS@

* NETWORK
@NETWORK@

* TIMING REFERENCE
* The victim input ramp drives nothing. Delays are measured from its 50 % point, as in the reference
Vvictim vin 0 pulse(@VICTIM_FROM@ @VICTIM_TO@ @VICTIM_START@ @VICTIM_RAMP@ @VICTIM_RAMP@ 1 2)
.option noinit

.control
* SETTINGS
let vdd = @VDD@
let half = vdd/2
let sense = @SENSE@
let points = @POINTS@
let depth = @DEPTH@
let resolution = @RESOLUTION@
let victim_half = @VICTIM_HALF@
let window_low = @WINDOW_LOW@
let window_high = @WINDOW_HIGH@
let spacing = (window_high - window_low)/(points - 1)
let transients = 0

* State lives in the constant plot, as in the reference session
let quiet_near = 0
let quiet_far = 0
let alignment = 0
let aggressor_half = 0
let sweep_alignment = 0
let sweep_near = 0
let sweep_far = 0
let coarse_near = vector(points)
let coarse_far = vector(points)
let best = 0
let best_index = vector(2)*0
let window_edge = vector(2)*0
let bracket_low = vector(2)*0
let bracket_high = vector(2)*0
let near_index = 0
let far_index = 0
let near_edge = 0
let far_edge = 0
let middle = 0
let first_delay = 0
let this_delay = 0
let node = 0
let second = 0
let job = 0
let jobs = points + 4*depth
let k = 0

* QUIET VICTIM
* The aggressor's source and resistance hold their first values throughout
tran @STEP@ @STOP@ 0 @MAX_STEP@
let transients = transients + 1
meas tran m_quiet_near trig v(vin) val=$&half cross=1 targ v(vn) val=$&half cross=@CROSS@
meas tran m_quiet_far trig v(vin) val=$&half cross=1 targ v(vf) val=$&half cross=@CROSS@
let quiet_near = m_quiet_near
let quiet_far = m_quiet_far
destroy all
print quiet_near
print quiet_far

* SWEEP
* The reference session's sweep over its window: a coarse pass, then depth bisection steps of two
* transients at each node in turn, half a resolution either side of the middle of its bracket
while job < jobs
  if job < points
    let alignment = window_low + job*spacing
  else
    let node = floor((job - points)/(2*depth))
    let second = job - points - 2*floor((job - points)/2)
    if second = 0
      let middle = (bracket_low[node] + bracket_high[node])/2
      let alignment = middle - resolution/2
    else
      let alignment = middle + resolution/2
    end
  end

  let aggressor_half = victim_half + alignment
  alter @vaggressor_time[dc] = $&aggressor_half
  tran @STEP@ @STOP@ 0 @MAX_STEP@
  let transients = transients + 1
  meas tran m_sweep_near trig v(vin) val=$&half cross=1 targ v(vn) val=$&half cross=@CROSS@
  meas tran m_sweep_far trig v(vin) val=$&half cross=1 targ v(vf) val=$&half cross=@CROSS@
  let sweep_alignment = alignment
  let sweep_near = m_sweep_near
  let sweep_far = m_sweep_far
  destroy all
  print sweep_alignment
  print sweep_near
  print sweep_far

  if job < points
    let coarse_near[job] = sweep_near
    let coarse_far[job] = sweep_far
  else
    if node = 0
      let this_delay = sweep_near
    else
      let this_delay = sweep_far
    end
    if second = 0
      let first_delay = this_delay
    else
      if sense*(this_delay - first_delay) > 0
        let bracket_low[node] = middle - resolution/2
      else
        let bracket_high[node] = middle + resolution/2
      end
    end
  end

  * Coarse extremes, first of equals, and the bracket of a coarse step either side
  if job = points - 1
    let node = 0
    while node < 2
      let best = 0
      let k = 1
      while k < points
        if node = 0
          if sense*coarse_near[k] > sense*coarse_near[best]
            let best = k
          end
        else
          if sense*coarse_far[k] > sense*coarse_far[best]
            let best = k
          end
        end
        let k = k + 1
      end
      let best_index[node] = best
      if best = 0
        let window_edge[node] = 1
      end
      if best = points - 1
        let window_edge[node] = 1
      end
      let bracket_low[node] = window_low + (best - 1)*spacing
      let bracket_high[node] = window_low + (best + 1)*spacing
      let node = node + 1
    end
    if window_edge[0] + window_edge[1] > 0
      let jobs = points
    end
  end
  let job = job + 1
end

let near_index = best_index[0]
let far_index = best_index[1]
let near_edge = window_edge[0]
let far_edge = window_edge[1]
print near_index
print far_index
print near_edge
print far_edge
print transients
.endc
.end
