CIRCUIT = """* direct run of one cell
{header}
.include {netlist}
xcell in vgnd vnb vpb vpwr out {cell}
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
vin in 0 pwl(0 {start} 50p {start} {end_time:.6g} {finish})
cload out 0 {load}
.option klu method=gear reltol=1e-3
.control
tran {step} 2n
{measures}
quit
.endc
.end
"""


def deck(header, netlist, cell, vdd, rising_input, ramp, load, measures, step="1p"):
    """A cell with its input ramped from 50 ps over `ramp` seconds into a lumped load, and the measures given."""
    start, finish = (0, vdd) if rising_input else (vdd, 0)
    return CIRCUIT.format(header=header, netlist=netlist, cell=cell, vdd=vdd, start=start, finish=finish,
                          end_time=50e-12 + ramp, load=load, step=step, measures="\n".join(measures))
