* pin capacitance of %(cell)s through a series resistor
%(header)s
.include %(netlist)s

* CELL
xcell %(ports)s %(cell)s
%(supplies)s
%(sources)s
%(resistors)s
cload %(output)s 0 %(load)s

.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 noinit

.control
* BEGIN POINT
* %(label)s
%(levels)s
tran %(step)s %(stop)s 0 %(largest)s
let %(id)s_current = (v(%(source)s) - v(%(pin)s)) / %(ohms)s
meas tran %(id)s_q integ %(id)s_current from=0 to=%(stop)s
let %(id)s_end = v(%(pin)s)[length(v(%(pin)s)) - 1]
echo "%(id)s.charge = $&%(id)s_q"
echo "%(id)s.end = $&%(id)s_end"
destroy all
* END POINT
quit
.endc
.end
