* unceff engine memory test: one sky130 inverter at ss_n40C_1v28
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.option klu method=gear reltol=1e-3 chgtol=1e-16

* metered supplies, then the bodies on sources of their own
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0

* input ramp, replaced by alter before each run
vin a 0 pwl(0 0 100p 0 200p {vdd} 2n {vdd})

xn y a vgnd vnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp y a vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
cl y 0 {load}
.end
