* RESONATOR LOGIC
* Reset is released in P1 of clock 4, so the first logic edge after it is a whole one.
vrst rst_source 0 pwl(0 {vddd} 1.1865u {vddd} 1.1885u 0)
rrst rst_source rst 50
xlogic vddd 0 ckl rst bitin resonator_logic
