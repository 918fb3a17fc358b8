* unceff three-state bench: {cell} at {corner}
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.option klu method=gear reltol=1e-3 chgtol=1e-16 abstol={abstol} noinit

* metered supplies, then the bodies and substrate on sources of their own that are never integrated
{supplies}

xdut {pins} {cell}

* one source on each input, changed by alter between points
{inputs}

* on each output the load, the disable bench's pull resistor to the rail that vpull sets, and a forcing source
* behind a switch, which holds the output before an enable and drives the pin alone for its own capacitance
{outputs}
.model release sw vt=0.5 vh=0.1 ron=1 roff={open}
.end
