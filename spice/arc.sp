* unceff arc bench: {cell} at {corner}
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.option klu method=gear reltol=1e-3 chgtol=1e-16 abstol={abstol} noinit

* metered supplies, then the bodies and substrate on sources of their own that are never integrated
{supplies}

xdut {pins} {cell}

* one source on each input, changed by alter between points
{inputs}

* load on each output
{loads}
.end
