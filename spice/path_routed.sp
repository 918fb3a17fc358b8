* unceff routed path {design} at {corner}
.lib "{models}" {section}
{netlists}
.temp {temperature}
.option klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-12 noinit

* supplies and bodies, none metered
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* held side inputs
{sides}

* the path input, set by alter before each run
vp0 {input} {input_return} pwl(0 0 1 0)
{pulses}
* extracted wiring, by net
{wiring}

{stages}

cl_out {output} 0 {load}
.end
