* unceff small-signal bench: {cell} at {corner}, {purpose}
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.option klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-12 noinit

* metered supplies, then the bodies and substrate on sources of their own, as in the arc bench
{supplies}

xdut {pins} {cell}

* inputs held at their levels; the probed pin carries the AC source on its bias
{sources}

{loads}

* current into the probed pin at two frequencies a decade apart
.control
ac dec 1 {low} {high}
let frequency_hz = real(frequency)
let current_real = real(-i({probe}))
let current_imag = imag(-i({probe}))
set width=200
print frequency_hz current_real current_imag
.endc
.end
