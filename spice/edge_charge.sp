* unceff edge charge bench: {cell} at {corner}, {edge}
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.option klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-12 noinit

* metered supplies, then the bodies and substrate on sources of their own, as in the arc bench
{supplies}

xdut {pins} {cell}

* the input edge as the arc bench builds it, side inputs held
{inputs}

{loads}

* charge into the input between its 10 % and 90 % crossings, integrated by ngspice
.control
tran {step} {stop} 0 {step}
meas tran input_10 when v({input})={level10} {direction}=1
meas tran input_90 when v({input})={level90} {direction}=1
meas tran input_charge integ i({source}) from=$&input_10 to=$&input_90
.endc
.end
