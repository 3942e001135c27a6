* arc characterisation of %(cell)s
%(header)s
.include %(netlist)s

* CELL
xcell %(ports)s %(cell)s
%(supplies)s
%(sources)s
cload %(output)s 0 1f

.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 noinit

.control
* BEGIN POINT
* %(label)s
%(levels)s
alter cload = %(load)s
tran %(step)s %(run_on)s 0 %(largest)s
meas tran %(id)s_in when v(%(pin)s)=%(input_volts)s cross=1
meas tran %(id)s_out when v(%(output)s)=%(output_volts)s cross=last
meas tran %(id)s_lower when v(%(output)s)=%(lower_volts)s cross=last
meas tran %(id)s_upper when v(%(output)s)=%(upper_volts)s cross=last
let %(id)s_end = v(%(output)s)[length(v(%(output)s)) - 1]
meas tran %(id)s_q integ i(v%(pin)s) from=0 to=%(stop)s
let %(id)s_delay = %(id)s_out - %(id)s_in
let %(id)s_slew = abs(%(id)s_upper - %(id)s_lower)
echo "%(id)s.delay = $&%(id)s_delay"
echo "%(id)s.slew = $&%(id)s_slew"
echo "%(id)s.end = $&%(id)s_end"
echo "%(id)s.charge = $&%(id)s_q"
echo "%(id)s.out = $&%(id)s_out"
%(shape)s
%(internal)s
destroy all
* END POINT
quit
.endc
.end
