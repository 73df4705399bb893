# Wire resistance under signoff

signoff does not take an instance of the kit's `Rparasitic` subcircuit. A block that uses it stops with "the schematic of wire_gate1 has no .subckt Rparasitic". The kit's `cparasitic` is taken.

Each estimated wire resistance is therefore written as a plain resistor with the same definition as `Rparasitic`: the value multiplied by the kit's `res_rpara` corner factor, and the same temperature coefficient (tc1 = 3.53e-3). When a block is drawn, its wire files are dropped together with these resistors.
