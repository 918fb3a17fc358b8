* unceff stage case {name} at {corner}
.lib "{models}" {section}
{netlists}
.temp {temperature}
.option klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-12 noinit

* supplies and bodies, none metered
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* the timed input of every driver copy, set by alter before each run
vin in 0 pwl(0 0 1 0)

* Controls of the switched receivers, set by alter before each run: the direction of the receiver's edge (1 rising,
* -1 falling), its delay threshold in volts, and each piece in fF. A piece applies while the node has not yet
* crossed the threshold in that direction (first) or once it has (second).
vdirection direction 0 1
vsplit split 0 {split}
{controls}
{circuits}
.end
