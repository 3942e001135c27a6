# Reference structures of tests/test_reference.py and of the reference results in the design notes

[[structure]]
victim = "inv_2"
victim_pin = "A"
aggressor = "inv_2"
aggressor_pin = "A"
victim_edge = "rise"
case = "slow"
length_um = 400
layer = "met2"
victim_ramp_ps = 100
aggressor_ramp_ps = 100
receiver = "inv_2"

[[structure]]
victim = "inv_2"
victim_pin = "A"
aggressor = "inv_2"
aggressor_pin = "A"
victim_edge = "fall"
case = "slow"
length_um = 1200
layer = "met2"
victim_ramp_ps = 200
aggressor_ramp_ps = 200
receiver = "inv_2"

[[structure]]
victim = "inv_2"
victim_pin = "A"
aggressor = "inv_2"
aggressor_pin = "A"
victim_edge = "rise"
case = "slow"
length_um = 2000
layer = "met2"
victim_ramp_ps = 100
aggressor_ramp_ps = 100
receiver = "inv_2"

[[structure]]
victim = "inv_2"
victim_pin = "A"
aggressor = "inv_2"
aggressor_pin = "A"
victim_edge = "fall"
case = "fast"
length_um = 1200
layer = "met2"
victim_ramp_ps = 200
aggressor_ramp_ps = 200
receiver = "inv_2"

# Design review R4: two series hvt PMOS hold the victim high while buf_8 falls
[[structure]]
victim = "mux2i_1"
victim_pin = "A0"
side = { S = 0, A1 = 1 }
aggressor = "buf_8"
aggressor_pin = "A"
victim_edge = "rise"
case = "slow"
length_um = 2000
layer = "met2"
victim_ramp_ps = 100
aggressor_ramp_ps = 100
receiver = "inv_2"
