* unceff receiver charge bench: {cell} at {corner}, {edge}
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

* the input's last crossing of each level, as the bench takes it, and ngspice's own integral of the current into
* the input between them
.control
tran {step} {stop} 0 {step}
meas tran input_10 when v({input})={level10} {direction}=last
meas tran input_start when v({input})={level_start} {direction}=last
meas tran input_delay when v({input})={level_delay} {direction}=last
meas tran input_end when v({input})={level_end} {direction}=last
meas tran input_90 when v({input})={level90} {direction}=last
meas tran charge_10_delay integ i({source}) from=$&input_10 to=$&input_delay
meas tran charge_delay_90 integ i({source}) from=$&input_delay to=$&input_90
meas tran charge_start_delay integ i({source}) from=$&input_start to=$&input_delay
meas tran charge_delay_end integ i({source}) from=$&input_delay to=$&input_end
.endc
.end
