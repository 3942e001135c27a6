* crosstalk alignment sweep @STRUCTURE@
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
* SETTINGS
let vdd = @VDD@
let half = vdd/2
let sense = @SENSE@
let points = @POINTS@
let depth = @DEPTH@
let resolution = @RESOLUTION@
let lead = @LEAD@
let tail = @TAIL@
let victim_ramp = @VICTIM_RAMP@
let aggressor_ramp = @AGGRESSOR_RAMP@
let line_from = @LINE_FROM@
let line_to = @LINE_TO@
let edge = @EDGE_FRACTION@
let held = @HELD_LEVEL@
let noise_level = 0
let transients = 0

* State lives in the constant plot: every vector is made here, before the first tran, and each
* transient's plot is destroyed after its measures, or a later let would land in a dead plot
let victim_start = lead
let victim_half = lead + victim_ramp/2
let aggressor_start = lead
let aggressor_half = lead + aggressor_ramp/2
let quiet_near = 0
let quiet_far = 0
let near_start_share = edge
let near_end_share = 1 - edge
let far_start_share = edge
let far_end_share = 1 - edge
let near_start_level = 0
let near_end_level = 0
let far_start_level = 0
let far_end_level = 0
let near_start = 0
let near_end = 0
let far_start = 0
let far_end = 0
let glitch_near = 0
let glitch_far = 0
let extreme_near = 0
let extreme_far = 0
let noise_near_start = 0
let noise_near_end = 0
let noise_far_start = 0
let noise_far_end = 0
let noise_failure = 0
let window_low = 0
let window_high = 0
let sweep_stop = 0
let alignment = 0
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
let near_low = 0
let near_high = 0
let far_low = 0
let far_high = 0
let middle = 0
let first_delay = 0
let this_delay = 0
let node = 0
let second = 0
let job = 0
let jobs = 0
let k = 0
let spacing = 0

* QUIET-VICTIM GLITCH
alter @vvictim[pulse] = [ @VICTIM_HOLD@ @VICTIM_HOLD@ 0 $&victim_ramp $&victim_ramp 1 2 ]
alter @vaggressor[pulse] = [ @AGGRESSOR_FROM@ @AGGRESSOR_TO@ $&aggressor_start $&aggressor_ramp $&aggressor_ramp 1 2 ]
tran @STEP@ @QUIET_STOP@ 0 @MAX_STEP@
let transients = transients + 1
meas tran m_near_low min v(vn)
meas tran m_near_high max v(vn)
meas tran m_far_low min v(vf)
meas tran m_far_high max v(vf)

* Height towards vdd/2 only: a swing past the held rail is not the glitch
if held > half
  let extreme_near = m_near_low
  let extreme_far = m_far_low
else
  let extreme_near = m_near_high
  let extreme_far = m_far_high
end
let glitch_near = abs(extreme_near - held)
let glitch_far = abs(extreme_far - held)
let noise_level = held + (half - held)*@NOISE_FRACTION@*glitch_near/half
meas tran m_noise_near_start when v(vn)=$&noise_level cross=1
meas tran m_noise_near_end when v(vn)=$&noise_level cross=LAST
let noise_level = held + (half - held)*@NOISE_FRACTION@*glitch_far/half
meas tran m_noise_far_start when v(vf)=$&noise_level cross=1
meas tran m_noise_far_end when v(vf)=$&noise_level cross=LAST
let noise_near_start = m_noise_near_start - aggressor_half
let noise_near_end = m_noise_near_end - aggressor_half
let noise_far_start = m_noise_far_start - aggressor_half
let noise_far_end = m_noise_far_end - aggressor_half
destroy all
print vdd
print held
print extreme_near
print extreme_far
print glitch_near
print glitch_far
print noise_near_start
print noise_near_end
print noise_far_start
print noise_far_end
if glitch_near >= half
  let noise_failure = 1
end
if glitch_far >= half
  let noise_failure = 1
end
print noise_failure

* TRANSITION LEVELS
* A glitch of height H re-crosses vdd/2 until the victim at X is past vdd/2 + H in the slow case, and
* from the time it passes vdd/2 - H in the fast case, so the edge of the transition moves out to there
* where that lies beyond the 10 % or 90 % point
if noise_failure = 0
  if sense > 0
    if 0.5 + glitch_near/vdd > near_end_share
      let near_end_share = 0.5 + glitch_near/vdd
    end
    if 0.5 + glitch_far/vdd > far_end_share
      let far_end_share = 0.5 + glitch_far/vdd
    end
  else
    if 0.5 - glitch_near/vdd < near_start_share
      let near_start_share = 0.5 - glitch_near/vdd
    end
    if 0.5 - glitch_far/vdd < far_start_share
      let far_start_share = 0.5 - glitch_far/vdd
    end
  end
end
let near_start_level = line_from + near_start_share*(line_to - line_from)
let near_end_level = line_from + near_end_share*(line_to - line_from)
let far_start_level = line_from + far_start_share*(line_to - line_from)
let far_end_level = line_from + far_end_share*(line_to - line_from)
print near_start_share
print near_end_share
print far_start_share
print far_end_share

* QUIET VICTIM
alter @vvictim[pulse] = [ @VICTIM_FROM@ @VICTIM_TO@ $&victim_start $&victim_ramp $&victim_ramp 1 2 ]
alter @vaggressor[pulse] = [ @AGGRESSOR_FROM@ @AGGRESSOR_FROM@ 0 $&aggressor_ramp $&aggressor_ramp 1 2 ]
tran @STEP@ @QUIET_STOP@ 0 @MAX_STEP@
let transients = transients + 1
meas tran m_quiet_near trig v(vin) val=$&half cross=1 targ v(vn) val=$&half cross=@CROSS@
meas tran m_quiet_far trig v(vin) val=$&half cross=1 targ v(vf) val=$&half cross=@CROSS@
meas tran m_near_start when v(vn)=$&near_start_level cross=1
meas tran m_near_end when v(vn)=$&near_end_level cross=LAST
meas tran m_far_start when v(vf)=$&far_start_level cross=1
meas tran m_far_end when v(vf)=$&far_end_level cross=LAST
let quiet_near = m_quiet_near
let quiet_far = m_quiet_far
let near_start = m_near_start - victim_half
let near_end = m_near_end - victim_half
let far_start = m_far_start - victim_half
let far_end = m_far_end - victim_half
destroy all
print quiet_near
print quiet_far
print near_start
print near_end
print far_start
print far_end

* WINDOW
let window_low = near_start - noise_near_end
if far_start - noise_far_end < window_low
  let window_low = far_start - noise_far_end
end
let window_high = near_end - noise_near_start
if far_end - noise_far_start > window_high
  let window_high = far_end - noise_far_start
end
let spacing = (window_high - window_low)/(points - 1)

* The victim edge moves so that the earliest aggressor edge still starts after the lead
let victim_half = lead + victim_ramp/2
if lead + aggressor_ramp/2 - window_low > victim_half
  let victim_half = lead + aggressor_ramp/2 - window_low
end
let victim_start = victim_half - victim_ramp/2
let sweep_stop = far_end
if near_end > sweep_stop
  let sweep_stop = near_end
end
if window_high + noise_near_end > sweep_stop
  let sweep_stop = window_high + noise_near_end
end
if window_high + noise_far_end > sweep_stop
  let sweep_stop = window_high + noise_far_end
end
let sweep_stop = victim_half + sweep_stop + tail
print window_low
print window_high
print sweep_stop
alter @vvictim[pulse] = [ @VICTIM_FROM@ @VICTIM_TO@ $&victim_start $&victim_ramp $&victim_ramp 1 2 ]

* SWEEP
* Jobs 0 to points-1 are the coarse pass. Then each node in turn gets depth bisection steps of two
* transients, half a resolution either side of the middle of its bracket.
let jobs = points + 4*depth
if noise_failure > 0
  let jobs = 0
end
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

  let aggressor_start = victim_half + alignment - aggressor_ramp/2
  alter @vaggressor[pulse] = [ @AGGRESSOR_FROM@ @AGGRESSOR_TO@ $&aggressor_start $&aggressor_ramp $&aggressor_ramp 1 2 ]
  tran @STEP@ $&sweep_stop 0 @MAX_STEP@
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
let near_low = bracket_low[0]
let near_high = bracket_high[0]
let far_low = bracket_low[1]
let far_high = bracket_high[1]
print near_index
print far_index
print near_edge
print far_edge
print near_low
print near_high
print far_low
print far_high
print transients
.endc
.end
