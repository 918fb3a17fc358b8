* unceff truth table bench: {cell} at {corner}
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.option klu noinit

{supplies}

xdut {pins} {cell}

* inputs as DC sources
{inputs}

* a weak pull on each output, to the rail that vpull sets, so that a floating output shows
vpull pull 0 0
{pulls}
.end
