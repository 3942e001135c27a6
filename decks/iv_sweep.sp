{header}
.param width={width} length={length}
X1 d g s b {model} w={{width}} l={{length}}
Vd d 0 0
Vg g 0 0
Vs s 0 0
Vb b 0 0

.control
let step = 0
foreach width {widths}
  foreach length {lengths}
    alterparam width=$width
    alterparam length=$length
    reset

* BULK STEPS
    foreach bulk {bulks}
      alter vb dc=$bulk
      dc vd 0 {limit} {step} vg 0 {limit} {step}
      let current = {sign}*i(vd)
      let step = step + 1
      echo sweep $&step width $width length $length bulk $bulk
      wrdata sweep$&step v(g) current
    end
  end
end
echo sweeps done $&step
.endc
.end
