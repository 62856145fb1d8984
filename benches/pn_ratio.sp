* P to N ratio sweep: an inverter between a driver and four loads, all of its size
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.option klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 seed=1
.param vdd=@VDD@ wn=@WN@ wp=@WP_FIRST@

.subckt inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends

vdd vdd 0 {vdd}
vin in 0 pwl(0 0 1n 0 1.01n {vdd} 3n {vdd} 3.01n 0)
xdriver in a vdd 0 inverter
xdut a y vdd 0 inverter
xload1 y load1 vdd 0 inverter
xload2 y load2 vdd 0 inverter
xload3 y load3 vdd 0 inverter
xload4 y load4 vdd 0 inverter

.control
let step = 0
while step < @STEPS@
  let wp_um = @WP_FIRST@ + step * @WP_STEP@
  alterparam wp = $&wp_um
  reset
  tran 1p 5n
  meas tran rise trig v(y) val=@LOWER@ rise=1 targ v(y) val=@UPPER@ rise=1
  meas tran fall trig v(y) val=@UPPER@ fall=1 targ v(y) val=@LOWER@ fall=1
  echo "sweep $&wp_um $&rise $&fall"
  destroy all
  let step = step + 1
end
quit
.endc
.end
