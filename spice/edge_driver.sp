* unceff pre-driver edge bench: {cell} behind {driver} at {corner}, {purpose}
.lib "{models}" {section}
.include "{netlist}"
.include "{driver_netlist}"
.temp {temperature}
.option klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-12 noinit

* supplies and side inputs shared by every copy
{supplies}
{sides}

{copies}

.control
tran {step} {stop} 0 {step}
{measures}
.endc
.end
