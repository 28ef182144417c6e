# Residue amplifier: the DC testbench's inputs did not load VCMA

The amplifier_dc testbench set each input with a controlled source that copied VCMA to ground, so VCMA drove nothing and its level in the figures was the unloaded one. The inputs are now reached as the array's top-plate reset reaches them: a transmission gate of the kit's devices (30/0.15 each, six fingers) from VCMA to each top plate, with the array's 32 units (one 30.8 um plate) on each top plate. The differential input is a source in series between VCMA and each switch, so whatever the inputs draw comes from the VCMA driver. The offset testbench (amplifier_offset) drives its inputs the same way.
