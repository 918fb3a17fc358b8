* unceff chain bench: {title} at {corner}
.lib "{models}" {section}
{includes}
.temp {temperature}
.option klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-12 noinit

* Each chain has its own input source, stage supplies, meter and loads, so the chains do not disturb each other
* and one transient serves them all. The meter between the stages is a zero-volt source whose current is the
* charge into stage 2.
{chains}
.end
