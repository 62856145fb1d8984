* rs_dff_1: setup of D after two full clock cycles, the D edge swept in 1 ps steps
.lib "@MODELS@" tt
.include "cell.spice"
.temp 25
.option klu method=gear reltol=1e-4 trtol=0.2 chgtol=1e-16 abstol=1e-13 vntol=1e-7 itl4=100 seed=1
.param vdd=1.8 ramp=0.2n dstart=@START@ dend=@END@ sep=0.8n
xdut clk d vgnd vnb vpb vpwr q rs_dff_1
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {vdd}
vvpwr vpwr 0 {vdd}
* CLK edges of 120 ps (20 to 80 %) with 50 % points at 0.5, 1.5, 2.5, 3.5 and 4.5 ns; the third rise is measured
vclk clk 0 pwl(0 0 0.4n 0 0.6n {vdd} 1.4n {vdd} 1.6n 0 2.4n 0 2.6n {vdd} 3.4n {vdd} 3.6n 0 4.4n 0 4.6n {vdd})
vd d 0 pwl(0 {dstart} {4.5n-sep-ramp/2} {dstart} {4.5n-sep+ramp/2} {dend})
cload q 0 1.7f
.control
* the first run, with D 0.8 ns before the edge, gives the reference delay
let sep = 0.8e-9
let first = @FIRST@
let last = @LAST@
while sep <= last + 0.5e-12 or sep > 0.5e-9
  alterparam sep = $&sep
  reset
  tran 1p 6n 0 10p
  meas tran delay trig v(clk) val=0.9 rise=3 targ v(q) val=0.9 cross=last
  meas tran final find v(q) at=6n
  echo "sep $&sep delay $&delay final $&final"
  destroy all
  if sep > 0.5e-9
    let sep = first
  else
    let sep = sep + 1e-12
  end
end
quit
.endc
.end
