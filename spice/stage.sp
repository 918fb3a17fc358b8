* unceff stage {stage} of {design} at {corner}
.lib "{models}" {section}
{netlists}
.temp {temperature}
.option klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-12 noinit

* supplies and bodies, none metered
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* held side inputs of the driver and the receiver
{sides}

* the driver's timed input, set by alter before each run
vin in 0 pwl(0 0 1 0)

{cells}

* the receiver's own load, or the path load of the last stage, set by alter before each run
cload {loaded} 0 1f
.end
