* garbled model file for the bin reader
.subckt gen_nomos d g s b mult=1
R1 d s 1k
.ends

.subckt gen_nolimits d g s b mult=1
Mgen_nolimits d g s b gen_nolimits_model l = {l} w = {w}
.ends

.model gen_nolimits_model.0 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ version = 4.5

.subckt gen_nobins d g s b mult=1
Mgen_nobins d g s b gen_nobins_model l = {l} w = {w}
.ends
