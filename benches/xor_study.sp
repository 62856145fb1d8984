* XOR test circuit of the XOR topology comparison (section 4.5): @CELL@ at @CORNER@
.lib "@MODELS@" @PROCESS@
.include "dut.spice"
.temp @TEMP@
.option klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-16 seed=1
.param vdd=@VDD@ wn=@WN@ wp=@WP@ a00=0 b00=0

.subckt inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends

* supplies: first driver stage, second driver stage (the gate's inputs), gate under test, load
vdd vdd 0 {vdd}
vddi vddi 0 {vdd}
vgndi gndi 0 0
vddxor vddxor 0 {vdd}
vgndxor gndxor 0 0
vddout vddout 0 {vdd}
vgndout gndout 0 0

* the eight transitions of the stimulus, one every 2 ns
va a0 0 dc {a00*vdd} pwl(0 0 4n 0 4.01n {vdd} 10n {vdd} 10.01n 0 14n 0 14.01n {vdd} 16n {vdd} 16.01n 0)
vb b0 0 dc {b00*vdd} pwl(0 0 2n 0 2.01n {vdd} 6n {vdd} 6.01n 0 8n 0 8.01n {vdd} 12n {vdd} 12.01n 0)

xa1 a0 not_a vdd 0 inverter
xa2 not_a a vddi gndi inverter
xb1 b0 not_b vdd 0 inverter
xb2 not_b b vddi gndi inverter
xdut a b gndxor gndxor vddxor vddxor out @CELL@
xload1 out load1 vddout gndout inverter
xload2 out load2 vddout gndout inverter
xload3 out load3 vddout gndout inverter
xload4 out load4 vddout gndout inverter

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran @STEP@ 18n 0 @STEP@
wrdata waves.txt v(a) v(b) v(out) i(vddxor) i(vddi)
destroy all
@STATES@quit
.endc
.end
