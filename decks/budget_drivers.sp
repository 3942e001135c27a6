* DRIVERS
* Each driver is its source behind its resistance, both read at the time from its input's 50 % point.
* The resistance nodes hold kOhm, so that their volts stay near the others in the step control
Vvictim_time victim_time 0 dc @VICTIM_HALF@
Vaggressor_time aggressor_time 0 dc @AGGRESSOR_HALF@
Bvictim_source victim_source 0 V = pwl(time - v(victim_time),
@VICTIM_SOURCE@)
Bvictim_resistance victim_resistance 0 V = pwl(time - v(victim_time),
@VICTIM_RESISTANCE@)
Baggressor_source aggressor_source 0 V = pwl(time - v(aggressor_time),
@AGGRESSOR_SOURCE@)
Baggressor_resistance aggressor_resistance 0 V = pwl(time - v(aggressor_time),
@AGGRESSOR_RESISTANCE@)

* The operating point starts from the drivers' first values, since a resistance node at its default
* guess of 0 V makes the first Newton matrix singular
.nodeset @NODESET@
