unceff design
=============

unceff characterises standard cells of sky130_fd_sc_hd from the kit's layouts. Each cell is extracted with Magic,
simulated in process through libngspice at the points of a slew and load index, and written as Liberty that OpenSTA
and Yosys read. Beside delay and output transition, each simulated point keeps the raw crossing times and charges
from which the effective input capacitance (Cin) and the output parasitic capacitance (Cp) follow, by the charge
method of the FinFET inverter-chain study of effective input and parasitic capacitance, section II. Today the flow
covers inv_1, nand2_1, a22oi_1, nand3_4, buf_8, mux2i_2, fa_1 and ebufn_2 at two corners, and inv_2, inv_4 and inv_8,
the drivers of the size-ratio study. Every number in a written library comes from our ngspice runs, and no table is
read from a shipped library.

The program is one binary with a subcommand per stage. A stage reads only what the stages before it wrote, so any
stage can be rerun alone.

============  =========================  ========================================  =================================
stage         subcommands                reads                                     writes
============  =========================  ========================================  =================================
extract       extract, run               the kit's CELL.mag                        extract/CELL.spice, extract/CELL.json
header        characterise, refine, run  the kit's Liberty header of the corner    corner.json
function      characterise, refine, run  extracted netlist, corner.json            CELL/function.json
refine        refine (main job only)     netlist, function, corner.json            grids/LIBRARY/CORNER/CELL.toml
characterise  characterise, run          committed index, function, netlist,       jobs/CELL.INPUT/, CELL/grid.toml,
                                         corner.json                               CELL/points.csv
measure       measure, run               CELL/points.csv                           CELL/figures.csv
unseen        unseen, run                figures, function, index, netlist,        unseen/CELL.INPUT/,
                                         corner.json                               CELL/unseen.csv
liberty       liberty, run               figures, unseen points, function, index,  lib/unceff_CORNER.lib,
                                         cell view, corner.json                    lib/cin_cp_CORNER.csv,
                                                                                   lib/left_out.txt
edge          edge (by hand)             inv_1 at ss_n40C_1v28, extracted here     config/edge.toml
path          path, check path-case      a path case, the corner's library and     path/CASE.CORNER.csv
                                         extracted cells
study         study                      figures, function, index, cell view of    study/jobs/NAME/, study/EX.csv,
                                         every cell and driver, corner.json        study/E4_d1.csv, study/E4_d2.csv
nets          nets                       config/paths.toml, figures, index, cell   paths/PATH/ (Verilog, placement,
                                         views, library, the flow's platform       SPEF, DEF, stages.csv, nets.csv),
                                                                                   routed/PATH.CORNER.csv
============  =========================  ========================================  =================================

Every subcommand takes ``--root`` (the project root, by default the current folder), ``--config`` (default
ROOT/config/unceff.toml), ``--corner`` (a name or ``lowest``, repeatable), ``--cell`` (repeatable, short names such
as a22oi_1 work), ``--build`` (default ROOT/build), ``--grids`` (default ROOT/grids), ``--jobs`` (worker processes,
by default one per core) and ``--edge`` (``ramp`` or ``driver``, in place of the configuration's input edge).
``unceff edge`` refuses ``--corner``, ``--cell``, ``--edge``, ``--grids`` and ``--jobs``, because the edge is
always measured on the kit's inv_1 at ss_n40C_1v28 behind a ramp, in one ngspice session. ``make lib`` is the
main job. It runs extract, refine, characterise, measure, unseen, liberty, study and nets in that order, draws the
study's plots, then runs the sign-off and our own checks.

The project root is the folder that holds spice/, tcl/ and config/. unceff takes it from ``--root``, or else from
the current folder, and stops before it reads anything when one of the three is missing, naming the folder it tried
and what it lacks. The deck templates, the Tcl scripts, the shape file that the configuration names and the path
case of our own checks are read from the root, never from the folder of the configuration, so a configuration copied
from another checkout still runs this checkout's decks. A relative path given on the command line is taken from the
current folder, as in a shell. Every script and make target runs from the repository root and passes no ``--root``.

The configuration and the other TOML inputs (the committed indices, the CI sample, the edge shape and the path
cases) are read strictly. A count must be a TOML integer, and a real number may be an integer or a finite float. A
value of another type, a fractional count or a count below its least value fails the run with the file and the key,
for example ``config/unceff.toml: engine.steps must be an integer count, not the string "500"``. The configuration
also refuses a key or table that nothing reads. An index whose own ``cell`` or ``corner`` differs from its path
(grids/LIBRARY/CORNER/CELL.toml, or the build's copy CORNER/CELL/grid.toml) is refused, naming both.

=========================  ===========  ======================
key of config/unceff.toml  kind         least value
=========================  ===========  ======================
grid.slews, grid.loads     count        2
grid.max_points            count        2
grid.bisection_steps       count        1
engine.steps               count        1
engine.window_doublings    count        0
unseen.points              count        1
seed                       count        0
grid.slew_min_ps           real number  above 0
grid.load_min_ff           real number  above 0
unseen.clearance           real number  above 0, below 0.25
=========================  ===========  ======================

characterise, measure, unseen and liberty each report what they left out: the points that failed in simulation,
the figures that failed, the arcs that missed at unseen points and the cells not judged there, and the cells and arc
table series that the library lacks. A subcommand that ran any of them ends with one line for each, as
``left out: STAGE CORNER CELL INPUT to OUTPUT SENSE state STATE input EDGE: REASON`` with the parts that are known,
and a closing count. A cell named under ``[leave_out]`` is out by the configuration, and its lines are marked so.
A script can read the result from the exit status.

======  ===========================================================================================================
status  meaning
======  ===========================================================================================================
0       done, and anything left out lies in a cell that the configuration leaves out
1       an error of the run, such as a missing or garbled file or a refused record
2       any other failure
3       done, but a point, arc or cell was left out in a cell that ``[leave_out]`` does not name
======  ===========================================================================================================

CI passes as before. ebufn_2, the one cell that misses an unseen point in a full run, is left out by the
configuration, and the sign-off already fails on any other missing cell that no row of signoff/pending names.

The files of a build lie under build/LIBRARY/CORNER/, today build/sky130_fd_sc_hd/ss_n40C_1v28/ and its
tt_025C_1v80 sibling, so two corners never share a result.

=========================================  ==========================================================================
file under build/LIBRARY/CORNER/           holds
=========================================  ==========================================================================
corner.json                                the corner's header values (``Corner`` in src/liberty/header.h)
extract/CELL.spice, extract/CELL.json      the C-only netlist and the cell view
extract/work/CELL/                         Magic's copy of the layout, its .ext, netlist and magic.log, and the
                                           canonical netlist
CELL/function.json, function.done.json     truth table, Liberty functions, arcs with their side states, and the
                                           completion record of the function stage
CELL/top_PIN.txt, CELL/refine.txt          an output's bisected top load, and the centre misses of each
                                           refinement pass
CELL/grid.toml                             the copy of the committed index that the characterisation ran on
CELL/metered.spice                         for a cell of more than one stage, the netlist copy that the benches run
CELL/own_capacitance_PIN.txt               a three-state output's own capacitance in farads, measured with the
                                           driver off, and own_capacitance.done.json, its completion record
jobs/CELL.INPUT/points.csv, done.json      one worker job's points and its completion record (jobs/CELL.pin/ for
                                           the inputs of a CI sample that get their pin capacitance only)
                                           (refine/passN/CELL.INPUT/ during refinement)
CELL/points.csv, CELL/figures.csv          the merged raw points, and the figures of each
unseen/CELL.INPUT/, CELL/unseen.csv        the direct runs at the unseen points, and their judgement
lib/unceff_CORNER.lib, lib/left_out.txt    the written library, and each cell, arc or arc table series left out
                                           with its reason
lib/cin_cp_CORNER.csv                      the arc-level Cin and Cp tables
=========================================  ==========================================================================

The corner
----------

The corner is found rather than configured. config/unceff.toml lists ``corners = ["lowest", "tt_025C_1v80"]``.
``lowest`` stands for the kit's LIBRARY__CORNER.lib with the lowest ``nom_voltage``, with the ccsnoise files left
out. A tie at the lowest supply is an error, because the choice would then rest on directory order. Today it
resolves to ss_n40C_1v28 (1.28 V, -40 C). The second corner, tt_025C_1v80 (1.8 V, 25 C), carries the comparison
with the kit's tables, because at ss_n40C_1v28 the kit's tables and its models disagree, as the
``unlike_kit`` entry of signoff/unceff.limits.toml records.

The header stage reads the attributes of the library group up to the first cell group and never a table. A missing
or garbled attribute is an error naming the file and the attribute. Both kit headers give 50 % delay thresholds,
20 % and 80 % slew thresholds and a slew derate of 1.0. Their default_max_transition is 5 ns at ss_n40C_1v28 and
1.5 ns at tt_025C_1v80.

==============================================  ===================================================================
header attribute                                used for
==============================================  ===================================================================
nom_voltage                                     VPWR and VPB in the decks, and nom_voltage, operating_conditions
                                                and voltage_map of the written library
nom_temperature                                 ``.temp`` of the decks
input_threshold_pct_*, output_threshold_pct_*   delay crossings
slew_lower/upper_threshold_pct_*                transition crossings and the length of the input ramp
slew_derate_from_library                        input ramp and transition scaling
time_unit and the five other units              units of the written library (time_unit, capacitive_load_unit,
                                                voltage_unit, current_unit, leakage_power_unit,
                                                pulling_resistance_unit)
default_max_transition                          the end of the slew axis, and the output transition
                                                that sets the top of the load axis
==============================================  ===================================================================

The model section comes from the process token of the file name (ss or tt, the text before the first underscore)
through the ``sections`` table of the kit entry, because ``nom_process`` is 1 in every header and cannot name it.
The decks include ``.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" SECTION``, and each session
runs the kit's init command ``set ngbehavior=hsa`` before a deck is read.

Extraction
----------

``unceff extract`` copies the kit's CELL.mag into extract/work/CELL/ and runs Magic there on tcl/extract.tcl, with
``extract path .`` so that nothing is written beside the kit's layouts. The stage fails if the kit's folder gains a
.ext all the same. Magic's input is /dev/null, because after an error it would otherwise wait at its prompt. The
extraction holds capacitance only, coupling capacitance included, and no resistance. ``ext2spice lvs`` is issued
before ``ext2spice cthresh 0``, because it resets the threshold and would drop every capacitor. The script also
lists the ports with their class and use, and the FIXED_BBOX boundary.

unceff reads the netlist back with a strict parser that takes comments, ``.subckt``, ``.ends`` and X, M, C and R
elements, and fails on anything else naming the file and line. It then writes the netlist again in a canonical order,
and extract/CELL.spice and the cell view are taken from that copy. Magic writes the coupling capacitors of a cell in
another order on every extraction, and their names follow that order. Every job's hash covers the netlist, so without
the canonical copy a repeated ``unceff run`` would simulate every point again, and the new order alone changes some
recorded charges in their tenth digit. The canonical netlist keeps the ``.subckt`` line and its port order as Magic
gives them, because that order is the cell's interface. The elements follow it, sorted by kind (transistors, then
resistors, then capacitors) and then by their nodes, and are named afresh in that order (X0, X1, C0 and so on). The
two nodes of a capacitor or resistor are sorted first, since either order means the same element. Every value,
parameters included, is written by one formatter to ten significant digits without a scale suffix, so Magic's
``0.00239f`` becomes ``2.39e-18``. A transistor keeps its model and its parameters in Magic's order. Magic's own
output stays in extract/work/CELL/ beside the canonical copy. The cell view holds the following.

===============  ===================================================================================================
field            from
===============  ===================================================================================================
ports            the order of the ``.subckt`` line, with direction and use from Magic's port class and use. A port
                 found on one side only is an error.
area             the FIXED_BBOX boundary, in µm²
railCapacitance  the sum of the extracted capacitors between each output and each rail, keyed as in ``Y:VPWR``. A
                 rail is a power or ground port on a transistor's source or drain, so VPB and VNB are not rails.
substrate        the node the .ext names as substrate, when it is a port (VNB)
===============  ===================================================================================================

The arc bench
-------------

A timing point is a transient of spice/arc.sp, which src/characterise/bench.cpp fills by name. A placeholder without
a value, or a value without a placeholder, is an error. The deck includes the models and the extracted cell as the
sign-off simulates them, or for a cell of more than one stage the metered copy described below. It sets
``.option klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-12 noinit``. Its ports are driven as follows.

========================  ===========================  ===============================================================
port                      source or element            role
========================  ===========================  ===============================================================
VPWR                      ``vvpwr`` at nom_voltage     metered, Idd = -i(vvpwr)
VGND                      ``vvgnd`` at 0 V             metered, Iss = i(vvgnd)
VPB                       ``vvpb`` at nom_voltage      body, never integrated
VNB, the substrate node   ``vvnb`` at 0 V              body, never integrated
each input                ``v<pin>``, a PWL source     the edge on the arc's input and a flat level on each side
                                                       input. Current into the pin is -i(v<pin>).
each output               ``cl_<pin>`` to ground       the load CL
VPWR_QUIET, VGND_QUIET    ``vvpwr_quiet`` and          supplies of the inner stages of a cell with more than one
                          ``vvgnd_quiet``              stage, never integrated
VPWR_OUTPUT, VGND_OUTPUT  ``vvpwr_output`` and         in a cell of more than one output, the output stage's own
                          ``vvgnd_output``             pair, metered only in that output's series
========================  ===========================  ===============================================================

ngspice gives a source's current from its plus node through the source, hence the signs. The metered ports are
named by the kit entry (``power`` and ``ground``), and a cell without them is an error. Any other power or ground
port sits on a source of its own. We keep the bodies apart because charge into a capacitance whose far end is on a
metered supply cancels out of Idd - Iss, and Cp then reads far too low. Row 1 of the first review in
doc/design_review.rst has the measurement behind this.

The timed input is driven by the run's input edge (next section), placed after a lead of 2 % of the edge's length
plus 5 ps. ``edgeOf``, ``edgeLength`` and ``edgeStart`` in src/characterise/bench.h are the one place of both, shared
by the arc bench, the three-state bench, Z's own capacitance and the cin-edges deck. Each side input holds a flat
PWL at 0 V or at the supply, from its side state.

A worker loads the deck once with ``ngSpice_Circ`` and issues one ``save`` for time, each input node and its
source branch, each output and the metered branches (two, or two more for each output of a cell of several). The save stays in force across ``destroy all``. For each
point the worker then

1. sets each input with ``alter @v<pin>[pwl] = [ ... ]`` and each load with ``alter cl_<pin> = CL``,
2. runs ``tran STEP STOP 0 STEP``,
3. copies the vectors at once, because ``ngGet_Vec_Info`` returns one static structure that the next call
   overwrites,
4. runs ``destroy all``, because every plot stays in memory otherwise.

A process holds exactly one session (src/spice/session.cpp), and a second is an error, because libngspice keeps
global state and a second circuit in one process loads several times slower than the first. The session sets
``num_threads=1``. ngspice returns success from a failed command, so its output is the only sign of failure. Any
line holding ``Error``, ``error:``, ``Timestep too small``, ``simulation(s) aborted`` or ``no such command`` fails
the call that produced it, and a controlled exit of ngspice ends the worker.

A transient stops at STOP, the lead plus the edge plus a window. Its step and maximum step are STOP divided by
2,000 (``engine.steps``), so the count of steps is the same for any window. The first point of a series gets a
window of 2 ns. Each later point gets twice the span of the last good point of the series, measured from the
input's delay crossing to the later of the input's and the output's 90 % crossings, scaled up by the ratio of the
loads when the load has grown, and never less than 20 ps. Points run with slews outer and rising loads inner, so
the window follows the series. The output must end at least 95 % of the way along its swing, and when it does not,
the window is doubled, at most 5 times (``engine.window_doublings``).

A point that still fails, on an ngspice error line, a missing crossing or an unsettled output, is run once more
with twice the steps, which halves the step, and the same window doublings. If that fails too, the point is
recorded as failed with a reason naming the series, slew, load and the ngspice line. Every limit is a count, and
there is no wall-clock time-out. A failed point never gets a value. It stays in points.csv with ``ok`` 0 and its
reason, the measure step gives it no figures, the Liberty stage leaves its cell out and refinement stops on it.

The input edge
--------------

In a path every cell is driven by another cell, and a real edge has a slow tail toward the rail that a straight
ramp of the same 20 to 80 % slew lacks. At 1.28 V the next stage's transistors are still turning on in that tail,
so tables made with a ramp were fast by up to 17 % on a five-stage path of our cells (design review, finding 20).
The bench therefore drives the timed input with one normalized pre-driver edge, and the straight ramp stays a
choice of the configuration for comparison. The stored edge does not hold where a small cell drives large inverters
at 1.28 V, because their Miller charge gives its falling output a longer tail, and OpenSTA on these tables is then
fast by more than the specification's 10 % over a whole path.

The edge is the falling output of the kit's inv_1 at ss_n40C_1v28, our extraction of it driven by a 50 ps ramp
into 15 fF. ``unceff edge`` (src/characterise/shape.cpp) simulates it, takes the last upward crossing of 29 shares
from 0.5 % to 99.5 % of the swing, and writes them as time after the 50 % crossing in units of the edge's own 20 to
80 % time (143 ps). The rails are added by extending the end segments, so the list runs from share 0 at -0.777 to
share 1 at +1.794. It also measures the same edge into 5 fF and 45 fF and fails when any share moves by more than
0.1 units between loads, because the shape is meant to be a property of the driver and not of its load. The run of
commit 970800d moved it by at most 0.033 units (99.5 % at 5 fF). The list goes to config/edge.toml, which is
generated, committed, and read in three places:

================================  ========================================================================
reader                            how
================================  ========================================================================
every bench of ours               ``[edge]`` of config/unceff.toml, ``kind = "driver"`` and ``shape``
each Liberty we write             ``normalized_driver_waveform``, named by ``driver_waveform_rise`` and
                                  ``driver_waveform_fall`` in every cell
the sign-off                      signoff/unceff.toml includes the file, whose only table is
                                  ``[models] waveform``
================================  ========================================================================

A rising input follows the shares and a falling input their mirror, and tt_025C_1v80 uses the same list, because
the sign-off takes one input edge for the whole configuration (finding 22). The bench stretches the list linearly in
time so that its time between the library's slew thresholds equals the index slew times slew_derate_from_library,
which is how the sign-off stretches it too (seen in its decks). With the kit's 20 and 80 % thresholds, the edge of a
slew runs for 2.57 slews, against 1.67 for the ramp. Each point of the list is a PWL corner, so the deck hits the 20
and 80 % shares exactly. ``--edge ramp`` or ``--edge driver`` on any subcommand overrides the configuration.

Every record of a build names the edge it was simulated with, because tables of one edge under the name of the other
are wrong on paths by as much as the 17 % above. The name is ``InputEdge::identity()``: ``ramp``, or ``driver:``
and the first 8 hex digits of the FNV-1a hash of the shape's points as the benches read them (``driver:902d2b31``
for today's config/edge.toml). Each row of points.csv, figures.csv and unseen.csv holds it in a ``bench_edge``
column, and each done.json under ``bench_edge``. A file written before the column was added fails on its header, and
its job runs again. Each stage holds the records against the run's edge (``--edge`` or the configuration).

=============  ====================================================================================================
stage          on a record of another edge
=============  ====================================================================================================
characterise   runs the job again, because the edge is part of the job's hash and its done.json must name the
               run's edge (Job control, below)
measure        refuses, naming the cell, the input (CELL.INPUT) and both edges
unseen         refuses figures of another edge before any direct run starts, and does not judge a cell whose direct
               runs disagree with its figures
liberty        refuses before it writes any file, naming the corner, the cell, the file and both edges
=============  ====================================================================================================

So after ``unceff edge`` rewrites the shape file, or with ``--edge ramp`` on a driver build, the libraries stay as
they are until characterise, measure and unseen have run again with the new edge.

A shape file is refused, naming the file and the point, when its times do not increase, its shares do not rise or
leave 0 to 1, it lacks one of the shares 0, 0.005, 0.2, 0.5, 0.8, 0.995 and 1, or its 20 to 80 % time is not 1 and
its 50 % crossing not 0.

The recorded point and the measure step
---------------------------------------

Workers record crossings and charges rather than figures, so Cin and Cp can be computed again in seconds, with no
simulator, whenever the arithmetic changes. A crossing is the last time the waveform passes the level in the
direction of its edge, interpolated linearly between time points, so an early glitch is not taken. Charges are
trapezoidal integrals. A row of points.csv (``PointRecord`` in src/measure/point.h) holds the following.

================  ==================================================================================================
fields            hold
================  ==================================================================================================
identity          cell, input, output, side state label (``A2=1 B1=0 B2=0``), input edge, output edge and bench
                  edge (the edge identity above)
setup             index slew, index load, the CL placed in the deck, Vdd, and inputDelayShare, the input's delay
                  threshold as a share of its swing (0.5 with the kit's thresholds)
input crossings   10 %, delay threshold and 90 % of the input's swing
output crossings  10 %, lower slew threshold, delay threshold, upper slew threshold and 90 % of the output's swing
inputCharge       the integral of the current into the input pin between the input's 10 % and 90 % crossings
split charges     inputChargeToDelay from the input's 10 % crossing to its delay crossing, and
                  inputChargeFromDelay from there to its 90 % crossing
supplyCharge      the integral of Idd - Iss between the output's 10 % and 90 % crossings
inputChargeTotal  the charge into the input pin over the whole run, less its standing current
run               ok, reason, simulated stop time, time points kept, and attempts (2 after a rerun)
================  ==================================================================================================

``unceff measure`` turns points.csv into figures.csv by these definitions.

================  ==================================================================================================
figure            definition
================  ==================================================================================================
delay             output crossing at output_threshold_pct less input crossing at input_threshold_pct
transition        time between the output's lower and upper slew crossings, divided by slew_derate_from_library
Cin               \|inputCharge\| / (0.8 Vdd)
Cp                \|supplyCharge\| / (0.8 Vdd) - CL
Cp floor          2 ps divided by the slope of the series' delay against load at the point
receiver          receiver_capacitance1 is \|inputChargeToDelay\| / ((inputDelayShare - 0.1) Vdd), and
capacitance       receiver_capacitance2 is \|inputChargeFromDelay\| / ((0.9 - inputDelayShare) Vdd)
rail capacitance  railCapacitance of extract/CELL.json, never added into Cp
================  ==================================================================================================

``delayOf``, ``cinOf``, ``cpOf``, ``receiverCapacitance1Of`` and ``receiverCapacitance2Of`` in
src/measure/measure.h are the one place of these formulas, and the checks call them too, so the planted fault of the
sign-off patches the line that every Cp comes from.

Cin and Cp follow the FinFET inverter-chain study of effective input and parasitic capacitance, section II. There
Cin is the charge into the input over the input's change in voltage, and Cp is the charge \|Idd - Iss\| over the
output's change in voltage, less CL, with both swings taken from 0.1 Vdd to 0.9 Vdd. We depart from it in two
places. Each charge is integrated only between the 10 % and 90 % crossings of its own node, so the input and the
output charges have different windows. And our planar cells have body pins, which sit on unmetered sources as
described above.

At a large CL, Cp is the difference of two nearly equal numbers, so its error is judged against a floor rather than
as a share. The floor is the capacitance that moves the cell's delay by 2 ps, from the slope of the series'
delay table along the load axis in the interval that holds the point. When the series has failed points, the slope
comes from the nearest good load in the same slew row, the higher one on a tie. A Cp below minus its floor fails
the point, and so does a slope that is not positive.

Capacitance between the output and VPWR or VGND is charged from one metered supply and returned to it, or passed to
the other, so Idd - Iss cannot see it. We keep it in extract/CELL.json as the rail capacitance and never add it into
Cp. The measure step also refuses an ``ok`` point whose crossing, charge or CL is not finite, an ``ok`` point whose
inputDelayShare does not lie strictly between 0.1 and 0.9, and two points of one series at the same slew and load.
A points.csv row without the split fields is refused like any short row, so points recorded before the split must be
simulated again.

The split gives Liberty's receiver capacitances, which describe the input as two capacitors, one charged up to the
delay threshold and one after it. With the kit's 50 % thresholds both parts span 0.4 Vdd, so Cin is their mean. In a
trial run of inv_1 at ss_n40C_1v28 on 2026-12-20, on a 7 by 7 index, at the middle slew and load, the two parts were
1.72 fF and 1.87 fF with A rising, and 1.75 fF and 1.65 fF with A falling.

Cells with more than one stage
------------------------------

In buf_8 an inner inverter drives the output stage. When both draw from VPWR and VGND, the inner stage switches
while the output moves and its current lands in Idd - Iss. On buf_8 at ss_n40C_1v28, A rising into 36.5 fF at a
224 ps slew, two ngspice batch decks of 2026-12-19 gave Cp 4.51 fF with the whole netlist metered and 7.16 fF
with the inner stage on quiet supplies (row 1 of the second review in doc/design_review.rst).

So the benches of such a cell simulate a copy of its netlist in which only the output stage is metered.
``meterOutputStage`` (src/characterise/stage.cpp) grows that stage from the outputs along transistor channels and
stops at VPWR and VGND. Every other transistor has its VPWR or VGND terminal renamed VPWR_QUIET or VGND_QUIET.
Gates, bodies and the extracted capacitors keep their nets, so a capacitor between an inner node and a rail stays on
the metered supply. The copy goes to CELL/metered.spice as the subcircuit CELL__metered, with the two quiet nets
after the cell's own ports. A continuation line in the netlist is an error naming the file and line.

``contextOf`` in src/characterise/flow.cpp puts the copy into the bench context (``BenchContext::subckt``) with the
quiet nets as a power and a ground port, so the function and arc benches and the checks' decks all instantiate
CELL__metered. ``supplyLines`` gives each quiet net an unmetered source at the voltage of VPWR or VGND, so delays do
not move. The signed-off netlist, extract/CELL.spice, is unchanged. A cell of one output and one stage, such as
inv_1 or a22oi_1, gets no copy.

Cells with two outputs
~~~~~~~~~~~~~~~~~~~~~~

In fa_1 an input edge often moves both COUT and SUM, and when COUT is slow their transitions overlap. A series that
measures SUM must then leave out the charge of COUT's stage. A worker still loads one deck for a whole job, which
holds the series of both outputs, so the copy gives every output's stage a metered pair of its own and the bench
picks the pair by the series' output.

In a cell of more than one output, ``meterOutputStage`` grows each output's stage on its own. The VPWR and VGND
terminals of that stage's transistors become VPWR_OUTPUT and VGND_OUTPUT (VPWR_SUM and VGND_SUM in fa_1), and every
transistor in no output stage goes to the quiet nets as before. A capacitor between VPWR or VGND and a net of an
output's stage moves onto that output's pair, so the output's rail capacitance cancels within its own meters as it
does in a cell of one output. All other capacitors keep their nets. The pairs follow the cell's ports in the order
of the outputs, then the quiet nets, as in this header of fa_1's copy::

    .subckt sky130_fd_sc_hd__fa_1__metered A B CIN VGND VNB VPB VPWR COUT SUM VPWR_COUT VGND_COUT VPWR_SUM VGND_SUM VPWR_QUIET VGND_QUIET

Each pair has a metered source of its own (``vvpwr_sum`` and ``vvgnd_sum``), and the worker saves the branches of
every pair beside those of VPWR and VGND. A series of output SUM integrates Idd - Iss over the sources of VPWR, VGND
and SUM's pair, because the kit's pair still carries the capacitors of the inner nets and inputs, as it does in
buf_8. ``meteredSources`` in src/characterise/bench.h names them. COUT's pair is left out of SUM's series and the
other way round. A cell of one output keeps the names, decks and hashes it had.

Two stages that share a transistor cannot be metered apart, so the split fails with the cell's name and the
transistor. A net of the cell that already carries the name of an added supply is an error too. The hookup check
ties only the bodies, never a quiet net or an output's pair.

The split matters where the two transitions overlap. On fa_1 at ss_n40C_1v28, A rising with B=1 and CIN=0 at a 224
ps slew, SUM falls while COUT rises. With 0.5 fF on SUM and 60 fF on COUT, one ngspice batch deck of 2026-12-20 gave
a SUM Cp of 1.47 fF from SUM's own meters and 1.65 fF from both stages' meters, and the charge of both stages
together has the wrong sign. With 5.5 fF on both, COUT settles before SUM starts and the two agree within 0.1 %.

Side states and arcs
--------------------

The function stage finds each cell's logic with spice/function.sp. The inputs are DC sources, and each output has
a weak 1e8 ohm pull to the node of ``vpull``. For each of the 2^n input vectors the stage runs ``op`` twice, with
``vpull`` at 0 V and at the supply. An output reads 0 at or below 10 % of the supply and 1 at or above 90 %, and it
floats when it reads neither or when the two pulls disagree. Each output's function is written in Liberty syntax as
a sum of prime implicants. An output that floats in some rows is a three-state output. Its function is written over
the rows where it is driven (``A`` for ebufn_2's Z), and its ``three_state`` condition is the sum of the rows where
it floats (``TE_B``).

For each input and output, each pair of rows that differ only in that input and give two different defined levels
is a side state of an arc. The arc is positive_unate where the output follows the input and negative_unate where it
opposes it. A series is an arc in one side state driven by one input edge, and every series is simulated at every
index point. CELL/function.json holds the truth table, the functions and the arcs with their states.

Each state gets a separate timing group with ``when`` and ``sdf_cond``. On a22oi_1, A1 to Y in the state A2=1 B1=0
B2=0 gives ``when : "A2&!B1&!B2"`` and ``sdf_cond : "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0"``. The unconditional
arc is written first, and each of its four tables (cell_rise, rise_transition, cell_fall, fall_transition) is the
pointwise greatest over the states, which is what the sign-off expects of an arc without ``when``. Each table is
picked separately, so at one point the delay and the transition can come from different states. An arc with a
single side state, as in inv_1, nand2_1 and buf_8, gets the unconditional arc alone.

A binate input, which the output follows in some states and opposes in others, gets a positive_unate and a
negative_unate arc, each built from the states of its sense and each with an unconditional arc. mux2i_2's S and
fa_1's three inputs into SUM are binate, and the unit test ``Function.BinateInputGetsBothSenses`` covers the rule.
In mux2i_2 each sense of S has a single side state, so each gets the unconditional arc alone.

Three-state cells
-----------------

ebufn_2 drives Z from A while TE_B is 0 and lets it float while TE_B is 1. Its three-state output gets three kinds
of arc, each in Liberty's own terms.

==================================  ==============  ======================  ===================================
arc                                 timing_sense    side states             input edge simulated
==================================  ==============  ======================  ===================================
A to Z, combinational               positive_unate  TE_B=0                  both
TE_B to Z, three_state_enable       negative_unate  A=0 and A=1             falling, which turns the driver on
TE_B to Z, three_state_disable      positive_unate  A=0 and A=1             rising, which turns the driver off
==================================  ==============  ======================  ===================================

An enable or disable arc is simulated on its one edge only, and the output edge follows the driven level of the
state rather than the sense. The benches of a three-state input are spice/tristate.sp (``TristateBench`` in
src/characterise/tristate.cpp). A job whose input has only three-state arcs loads that deck, a job with only other
arcs loads the arc deck, and an input with both kinds is an error. The three-state deck holds, on each output, the
load, a pull resistor to a rail that ``vpull`` sets, and a forcing source behind a switch.

An enable starts with Z forced to the rail opposite its driven level through the switch, which opens between a
quarter and half of the lead before the input ramp. The enabled output therefore starts at the other rail, as the
sign-off also expects, and delay and transition are measured as for any arc.

A disabled driver no longer moves Z, and without a load to pull it Z stays where it was (0.045 V in 29 ns on a
probe, design review finding 3). So the disable bench puts a 1 Mohm resistor (``kDisablePull``) from Z to the rail
opposite its held level, beside CL. In ngspice probes of 2026-12-20 at ss_n40C_1v28, against 1 Mohm the hvt pull-up
of ebufn_2 holds Z 1.4 % below the supply, and against 300 kohm 5 % below it, so a smaller resistor would start the
disable away from the rail. The disable delay runs from TE_B at the delay threshold to Z moving 10 % of the swing
away from its held rail, which is recorded as the output's delay crossing. The window spans at least four time
constants of the pull on the whole net, so that Z settles at every load. The supply charge of a disable point is the
charge through the pull resistor, because the pull moves Z, so its Cp is Z's whole capacitance as the pull sees it.
A disable's transition is the pull's RC and not the cell's, so Liberty carries it as a scalar, the 20 to 80 % time
at the middle slew and load (the largest over the states for the unconditional arc), and the top-load bisection uses
the driven arcs alone.

Z's own capacitance is measured in the function stage, in a worker of its own, before any bisection or job needs
it. With the driver off, Z is driven by a ramp at the middle slew of the base slew axis (223.6 ps at ss_n40C_1v28)
and its charge is taken between Z's 10 % and 90 % crossings, as Cin is at an input. It is measured in each state in
which Z floats (A=0 and A=1 with TE_B=1) and on both edges. The largest of each edge over the states is kept, and the
own capacitance is the mean of the two edges: 3.629 fF at ss_n40C_1v28 and 4.540 fF at tt_025C_1v80 (full run of
doc/results.md), where the kit's Liberty gives 2.434 fF. Z's charge depends strongly on its voltage, so this figure
holds for a full swing only. The written Z carries exactly that number as ``capacitance``, and ``deckLoad`` takes the
same number off the index.

The Liberty writer gives Z its function, ``three_state``, ``capacitance`` and max_capacitance, then the combinational
group and the two three-state groups with their ``timing_type``, each with a ``when`` group per state beside the
unconditional one. Today the configuration leaves ebufn_2 out of the written libraries (Liberty assembly and pin
capacitance, below), and the own checks disable and dcalc hold its benches and its tables.

The grid and refinement
-----------------------

Each cell and corner has one index, with a slew axis shared by all outputs and a load axis for each output. The
load index is the total output net capacitance, as OpenSTA looks it up. OpenSTA adds a three-state output's own pin
capacitance to that net, so ``deckLoad`` (src/characterise/jobs.cpp) takes it off the index to give the deck's CL,
and for any other output the two are equal. The own capacitance comes from own_capacitance_OUTPUT.txt (farads) in
the cell's build folder, which the function stage writes (Three-state cells, below). An output that floats in the
truth table without that file, or a driven output with one, is an error.

ngspice runs a negative capacitor without a warning, so a deck whose CL is not a positive number is refused before
it is simulated, with the cell, the series and the index point in the message. Every job is checked while the stage
is planned, before any worker starts, and ``ArcBench::simulate`` checks again for its other callers. A three-state
output's load axis starts at its own capacitance plus the first load (4.129 fF for ebufn_2's Z at 3.629 fF at
ss_n40C_1v28), and its top-load bisection starts at its own capacitance.

=========  ======  =========  ======  ========================================
base axis  points  spacing    from    to
=========  ======  =========  ======  ========================================
slew       7       geometric  10 ps   the corner's default_max_transition
load       7       geometric  0.5 fF  the output's top load
=========  ======  =========  ======  ========================================

The slew axis ends at default_max_transition from the corner's header (5 ns at ss_n40C_1v28, 1.5 ns at
tt_025C_1v80), because a timer that honours the limit never looks up a slower input. ``baseSlewAxis`` in
src/characterise/grid.cpp makes that value the last point exactly. ``unceff characterise`` and ``unceff refine``
refuse a committed index whose slew axis ends anywhere else, naming the file, so an index made for another limit is
never used. The configuration has no setting for the end of the axis, and an unknown key under ``[grid]`` or
``[engine]`` is an error.

The top load is found by bisection on the cell itself. At the first slew of the axis, each series into the output
is simulated, and the slowest output transition counts. Starting from 10 fF the load is doubled until that
transition reaches default_max_transition, and more than 12 doublings is an error. Then 12 bisection steps
(``grid.bisection_steps``) at the geometric mean follow, and the lower end is kept, so the top load's transition lies
just under the limit. These points get a window of 4 times default_max_transition.

Refinement runs in passes, at most 8. Each pass simulates whatever index points and centres are missing, then
checks the centre of each grid cell of each series. A centre lies at the arithmetic midpoints of both intervals,
where bilinear interpolation, the one OpenSTA uses, gives the mean of the four corners. The centre misses when one
of its four tabled figures lies further from that mean than half the gate that judges the figure
(``centreBound`` in src/characterise/grid.cpp).

==========================  ===================================================  ==================================
figure                      bound at the centre                                  half of
==========================  ===================================================  ==================================
delay, transition           2.5 % of its value or 1 ps, whichever is larger      the sign-off's arc bound
Cin                         2.5 % of its value                                   the unseen-points gate
Cp                          half the larger of 5 % of its value and the Cp       the unseen-points gate
                            floor, with the floor from the delay's slope
                            along the load in that grid cell
==========================  ===================================================  ==================================

Cin and Cp joined the centre check when their tables became a product. On ebufn_2 at ss_n40C_1v28, Cp of the enable
with A=1 falls from 0.81 fF at the first load (CL 0.5 fF) to 0.28 fF at the second (CL 2.9 fF). In runs of
2026-12-20, an index refined on delay and transition alone missed the unseen-points gate there by up to 0.12 fF
against a bound of 0.03 fF, and the index refined on all four figures by 0.038 fF at one point, because its load
axis is full (doc/results.md).

For each miss we choose the axis by curvature. Along each axis, the interpolation error at the midpoint of the
interval is estimated as h²/8 times the second divided difference over the neighbouring index points, taking the
worst over the two grid lines that bound the cell and over the four figures, each in units of its own bound so that
times and capacitances compare. The slew axis is split when its
estimate is at least half that of the load axis, and the load axis when its estimate is at least half that of the
slew axis, so both are split where they are alike. Misses are taken worst first, and each adds the arithmetic
midpoint of its interval while the axis holds fewer than 13 points (``grid.max_points``). A cell is settled when a
pass adds nothing. A failed point at an index point or centre stops refinement, naming the point.

A cell whose axes are full settles with the misses that are left, and refine.txt lists them. A miss left by the cap
is an unmet figure and goes on signoff/pending with its counts. ebufn_2 keeps such misses on TE_B to Z with A=1.
At ss_n40C_1v28 they are in the enable at light loads and in the disable at slow slews, where its delay passes
through zero (``own:refine:ebufn_2_ss``), and at tt_025C_1v80 one centre of the disable stays just past its bound
(``own:refine:ebufn_2_tt``). The refine of inv_2, inv_4 and inv_8 (from a152050) settled them at ss_n40C_1v28 and
filled both axes at tt_025C_1v80, where centres of A rising to Y falling stay past their bounds: 6 of inv_2 at
863 ps and up to 1.39 times half the bound, 5 of inv_4 and 8 of inv_8 at slews from 374 ps to 1.29 ns and up to
1.40 and 1.36 times. At tt_025C_1v80 the cap used to leave more, all at input slews between 0.9 and
5 ns, beyond the corner's limit of 1.5 ns, and they went when the slew axis was cut at default_max_transition. A
change of input edge reruns refinement from the committed index, because the centres' errors change with it.
doc/results.md gives the counts.

``unceff refine`` runs only in the main job. After each pass it writes grids/sky130_fd_sc_hd/CORNER/CELL.toml,
whose first line names its generator, and appends the pass's misses to CELL/refine.txt. It resumes from a committed
index unless given ``--fresh``. ``unceff characterise`` requires the committed file, copies it to CELL/grid.toml and
simulates exactly its points, so CI never refines. The file looks like this, with all values of an axis written
out::

    cell = "sky130_fd_sc_hd__a22oi_1"
    corner = "ss_n40C_1v28"
    slew_ps = [10, ..., 5000]

    [load_ff]
    Y = [0.5, ..., TOP]

Job control
-----------

``unceff characterise`` plans one job per cell and input, named CELL.INPUT. A job holds every series from that
input (each output, sense, side state and both edges) at every index point of the output. With a CI sample, the
inputs that get their pin capacitance only share one job, CELL.pin, because each of them needs a few points and
a model load costs 8 to 10 s. A three-state input keeps a job of its own there, since its deck differs. Refinement uses the same
jobs, and the function stage and the top-load bisection are forked the same way, because a process may hold only
one session.

``runForked`` (src/characterise/jobs.cpp) forks a child for each job, at most ``--jobs`` at a time. The child opens
a session, loads the arc deck once and simulates the job's points in the job's run folder. It writes
points.csv row by row, flushing each row, and writes done.json last. A child exits with 0 when done, 3 when done
with failed points and 2 on an error. A crash or an error fails the stage, while failed points do not and go on to
the measure step as failed.

The completion record done.json holds a hash, the edge identity, the count of points and of failed points, and the
seconds taken. The hash is a 64-bit FNV-1a over the filled arc deck, the netlist the benches simulate (the metered
copy where there is one), the text of corner.json, the engine's step count and window doublings, the edge identity
with the shape's points, and the job's list of points. The two counts change how every point runs without changing the
deck text, hence their place in the hash. A job is skipped only when its record exists, its hash matches, its edge is
the run's edge and its points.csv reads back whole with every row of that edge. Otherwise the record is removed and
the job runs from scratch, so a points file cut mid-row is never taken as complete.

The function stage and the own capacitance of three-state outputs keep a record of the same kind in the cell's
folder, function.done.json and own_capacitance.done.json, each holding the hash of what was simulated. The function
stage hashes its filled deck, the netlist and corner.json. The own capacitance adds the truth table, the slew, the
engine's two counts and the input edge's shape, and is reused only when a file reads back for every floating output.
A matching record is reused and printed as ``function CORNER CELL: complete record, reused``, so with the canonical
netlist a second ``unceff run`` on the same build simulates nothing. Two runs from scratch write byte-identical
points.csv, figures.csv and Liberty, and tests/unit/test_rerun.cpp runs inv_1 at tt_025C_1v80 to show both.

Each worker prints up to ten progress lines on stderr, as ``CELL.INPUT: DONE/TOTAL points, SECONDS s``, and a line
for each failed point. The parent prints a line as each job ends, as ``[ENDED/JOBS] CORNER CELL.INPUT: VERDICT,
SECONDS s``. When all children have exited, each cell's job files are merged into CELL/points.csv.

The unseen-points gate
----------------------

Refinement judges the index only at the centres it checks, so we also hold every series' Cin and Cp tables
against direct runs at points that refinement never saw. ``unceff unseen`` runs after the measure step. For each
series it draws ``[unseen] points`` points (10 in config/unceff.toml) inside the series' index from the
configuration's ``seed``, simulates each on the arc bench and compares the direct Cin and Cp with the bilinear
lookup of the series' tables, the interpolation that OpenSTA uses.

The draw is uniform in log slew and log load between the ends of the axes of CELL/grid.toml. Each coordinate's
position in its interval must keep ``[unseen] clearance`` (0.1 of the interval) away from both index values and
from the interval's arithmetic midpoint, or it is drawn again, so a point never lies on an index line or on a line
through the centres. The generator is mt19937_64, seeded with the FNV-1a hash of the seed, the corner and the
series (cell, input, output, side state and input edge). Its doubles are made from the top 53 bits of each draw,
because the standard library's distributions differ between implementations. A point therefore depends on the
seed, the series and the committed index only, and never on the commit, the order of the jobs or the count of
workers.

The direct runs are planned as characterisation plans its jobs, one job per cell and input under unseen/CELL.INPUT/,
and run in the same forked workers with the same progress lines and completion records. Each point's window is twice
the span that the series' characterised points give there (input delay crossing to the later 90 % crossing,
interpolated on the index), because drawn points jump in load and a window scaled by the jump leaves the output's
edge too few steps for Cp. In two runs of ``unceff unseen`` on one build of 2026-12-20, before and after the change,
buf_8 at ss_n40C_1v28, A falling into 245 fF after a point at 1.2 fF, ran in a 282 ns window and gave Cp 21.8 fF
against 8.52 fF from the table, and 8.51 fF with the span window. Cin and Cp come from ``cinOf`` and ``cpOf``, the
formulas of the measure step. A direct run that fails is a miss and is never skipped.

=======  ============================================  ===========================================================
figure   error                                         passes within
=======  ============================================  ===========================================================
Cin      (table - direct) / direct                     5 %
Cp       table - direct, as a capacitance              5 % of the direct Cp or the Cp floor, whichever is larger
=======  ============================================  ===========================================================

The Cp floor at an unseen point is 2 ps over the slope of the series' delay table along the load at that point, as in
the measure step. A point also misses when its direct Cp lies below minus its floor, or when the delay table does not
rise with load there. CELL/unseen.csv holds a row for every point, with the series and its sense, the bench edge of
its figures, slew, load and CL, the direct and table values of Cin and Cp, both errors, the floor, the Cp bound, the
verdict (``pass`` or ``miss``) and the reason of a miss. The stage prints a line for each miss and a summary line for
each cell with its worst Cin and Cp errors and where they lie. A cell whose figures give no full table is not judged
and gets no unseen.csv.

An arc (cell, input, output and sense) that misses at any point of any of its side states or edges is named in
lib/left_out.txt with its count of misses and its worst Cin and Cp errors, and its whole cell is left out of the
written library. A cell without one of its arcs would still link, and a design that uses it would run that path
untimed without a word (with one sense of mux2i_2's S gone, the other edge of S), so the link must fail instead.

The liberty stage and ``unceff check unseen`` read unseen.csv through the same verification. Its rows must be
exactly the points that the seed draws on CELL/grid.toml, in their order. Their table values and floors must match
those that figures.csv gives now, and each verdict must match the one that the row's own direct values give. A
missing, cut, garbled or stale file leaves the cell out and fails the check.

The gate is an accuracy gate, so it never stands on signoff/pending, and it judges the models that are written. An
arc that missed is already out of the library with its cell, and it must stand on signoff/pending by name with its
measured error, as ``own:unseen:CELL/INPUT/OUTPUT/SENSE/CORNER``, until it passes. A cell left out so stands on the
sign-off's own list as well, under ``unceff:liberty:CELL/CORNER/present``. The check fails on a missed arc without
its row, on a row whose arc passed in the run (a stale row), on a cell it cannot check, and when it checks no point.
A row whose arc the run did not check (an input outside the CI sample) is printed and judged by the next full run.

Liberty assembly and pin capacitance
------------------------------------

``unceff liberty`` writes lib/unceff_CORNER.lib. The library header carries the kit header's units, thresholds,
slew derate and default_max_transition, ``nom_process : 1``, operating_conditions named after the corner, and a
voltage_map with VPWR and VPB at the supply and VGND and VNB at 0. Default pin capacitances are 0. Tables share
templates named by their size (``del_1_7_7``), with input_net_transition as variable_1 and
total_output_net_capacitance as variable_2.

A cell carries its area, its pg_pins (VPWR primary_power, VGND primary_ground, VPB nwell, VNB pwell), its input
pins and its output pins. An output has its function, a max_capacitance equal to the top of its load axis, its
related power and ground pins, and its timing groups. Each group lists related_pin, timing_sense, timing_type
combinational, when and sdf_cond, then the four tables, in that order. Numbers keep ten significant digits. Each
table is checked before any text is made, so a fault never leaves half a library.

The library says which input edge its tables assume, as the kit's libraries do. The header holds one
``normalized_driver_waveform`` group, named by ``driver_waveform_name`` (``InputEdge::name()``), and every cell names
it in ``driver_waveform_rise`` and ``driver_waveform_fall``. Its index_1 is the corner's base slew axis, its index_2
the shares of the swing, and each row of values is the edge that the benches ran at that slew, in the library's time
unit from the edge's first point. Both come from ``edgeOf`` in src/characterise/bench.h, so the rows cannot drift
from the decks. A ramp is written in the kit's form, named ``ramp``, with shares 0, 0.5 and 1 (at 10 ps the row is
0, 0.008333333333 and 0.01666666667 ns). The driver edge is named ``unceff_inv_1_edge`` and holds every point of the
shape file, so a rising and a falling input share one group, the falling input being its mirror. Only slew
thresholds that do not mirror each other give two groups, named with ``_rise`` and ``_fall``. The writer refuses a
cell-level name that no group defines, because OpenSTA takes such a name without a warning.

An input's rise_capacitance is the largest Cin over every arc and side state from that input with the input
rising, each looked up at the middle slew and the middle load of its series. fall_capacitance is the same for the
falling input, and capacitance is their mean. The middle of an axis is the geometric mean of its ends. That is the
fourth point of the base axis, and it stays an index point because refinement only adds points.

The stage writes every configured cell of each corner of the run whose figures.csv exists, and any other cell of the
run, whatever ``--cell`` says. A run narrowed to one cell therefore writes the library with every cell that has
figures, and never drops the cells of an earlier whole run. When the run names a cell without figures, by ``--cell`` or by
giving none, it is left out for that reason like any other cell. Any other configured cell without figures is only
named, on the console and in lib/left_out.txt as ``CELL: not characterised in this build``, and sets no exit status.
The stage prints the cells it wrote. lib/left_out.txt and lib/cin_cp_CORNER.csv follow the same cells.

A cell with a missing or failed point, or with figures that do not lie on the committed index, is left out and
listed with its reason in lib/left_out.txt. So is a cell whose unseen.csv is missing or does not verify, and a cell
with an arc that missed at an unseen point (The unseen-points gate, above). The stage fails only when no cell is
left.

A cell can also be left out by the configuration, with a written reason under ``[leave_out]`` in config/unceff.toml.
It is characterised, measured and checked as every other cell, its arc tables go into the CSV, and only the library
lacks it. Today this holds ebufn_2. OpenSTA adds Z's own pin capacitance to the net it looks up, so ebufn_2's tables
are indexed by the whole net and the deck holds the index less that capacitance. The sign-off's arcs check places
the whole index on Z in its decks instead, and misses these tables at light loads. A missed delay cannot stand on
signoff/pending, so the cell stays out of both libraries under a ``tool:`` row there, and the own checks dcalc and
disable stand in for it.

Arc-level tables and receiver capacitance
-----------------------------------------

The liberty stage also writes lib/cin_cp_CORNER.csv, the arc-level Cin and Cp tables of every cell of the run.
There is one table per arc, side state and input edge, on the committed index of the delay tables, written in long
form with one row per index point. Values are in seconds and farads, as in figures.csv.

===============================  ====================================================================================
column                           holds
===============================  ====================================================================================
cell, input, output, sense       the arc, with its sense as in the timing group (positive_unate or negative_unate)
state                            side state label, ``-`` where the arc has no side input
input_edge, output_edge          rise or fall
slew, load                       the index point, load as the total output net capacitance
cin, cp, cp_floor                Cin, Cp and the Cp floor beside it
receiver_capacitance1, 2         the input charge from 10 % of the swing to the delay threshold, and from there to
                                 90 %, each over its part of the swing
liberty_receiver1, 2             the same split between the header's slew thresholds (20 % and 80 % today), as
                                 Liberty defines receiver_capacitance1 and 2
===============================  ====================================================================================

A series with a missing or failed point, or whose points do not lie on the committed index, is left out of the CSV
whole and never filled with a default. lib/left_out.txt gets a line for it, as ``CELL INPUT to OUTPUT SENSE state
STATE input EDGE: left out of the arc tables, REASON``, where the reason names the point. The good series of such a
cell stay in the CSV, while the library leaves the cell out as before.

The library carries receiver capacitance in two places, by Liberty's own names (receiver_capacitance1_rise,
receiver_capacitance1_fall, receiver_capacitance2_rise and receiver_capacitance2_fall, where rise and fall are the
edge of the input). Its values keep Liberty's own definition: the input charge from the header's first slew
threshold to its delay threshold, and from there to the second slew threshold, each over its share of the swing
times the supply. The bench records both splits (``input_charge_start_to_delay`` and ``input_charge_delay_to_end``
in points.csv, beside the 10 % and 90 % ones), so the written groups and unceff's own delay calculation, which
may use another split, come from the same transients.

- Each input pin holds a ``receiver_capacitance ()`` group of four tables on input_net_transition alone, with the
  template ``receiver_N`` for an axis of N slews. Each entry is the largest over every arc and side state from that
  input, each looked up at the middle load of its output, in the same way as rise_capacitance and fall_capacitance.
- Each timing group holds the four tables on input_net_transition and total_output_net_capacitance, on the template
  of its delay tables. A conditional group has its own side state, and the unconditional arc is the pointwise
  largest over the states, as for its delay tables.

OpenSTA 3.1.0 (tcl/read_check.tcl) and Yosys 0.69 read both forms without a warning, and the map check passes on a
library of inv_1, nand2_1 and buf_8 that carries them. The unit test
``LibertyWriter.ReadCheckSeesAMisshapenReceiverTable`` shows that OpenSTA parses the timing group tables rather than
skipping them. A pin-level table one value short draws no warning from OpenSTA, so its log cannot tell whether the
pin-level group is read. On an inv_1 into inv_1 chain of that library, the arrival times that OpenSTA reported with
dmp_ceff_elmore and with ccs_ceff did not change when every receiver table was scaled tenfold. The sign-off
(``signoff run`` with ``--only liberty,arcs``) on that library gave the same items and verdicts with and without the
receiver tables, and added only the note ``entry types that are not simulated: receiver_capacitance,
receiver_capacitance1, receiver_capacitance2``.

The CI sample
-------------

CI cannot characterise every input of every cell within its budget of 45 minutes on 2 cores, so it characterises a
sample named in config/ci_sample.toml, which .ci/run passes as ``--sample`` to ``unceff run``. ``unceff
characterise`` takes the same option. Without it every input is characterised in full, as the main job does.
``unceff refine`` takes no sample, because the committed index is refined on every series.

The sample names inputs, one job CELL.INPUT each, and a sampled input brings every series it drives (each output,
sense, side state and both edges). We cannot cut finer, because the sign-off requires an unconditional arc to be
the slowest of every side state its ``when`` allows. The inputs in full sit under ``[full]``, by cell, and
``[transients]`` gives the count of transients that the sample costs at each corner::

    [full]
    a22oi_1 = ["A1"]
    ebufn_2 = ["A", "TE_B"]

Every configured cell stays in the CI library, because the sign-off names all of them and wants a capacitance on
every input pin. An input outside the sample is simulated in every series it drives at the middle slew of the
committed index, at the middle load and at the next load up. The middle point gives its pin capacitance as above.
The second load is there for the measure step, which takes the delay slope of the Cp floor from two loads and
would fail a point that stands alone. The written cell carries the pin capacitance of such an input and no timing
group or receiver capacitance group from it, and a comment at the top of the cell names the inputs in full and those
with pin capacitance only.
The sign-off's liberty check only notes a missing arc in a library of kind models.

A sample must reach every arc class of every cell it characterises, as the cell's function.json shows them. The
class of an arc is its timing type, sense and output (``combinational negative_unate to Y``,
``three_state_enable negative_unate to Z``), and one input with arcs of both senses and one timing type into an
output adds a class of its own (``combinational both senses of one input to Y``). So mux2i_2 needs S, fa_1 needs
an input that reaches COUT and both senses of SUM, and ebufn_2 needs both A and TE_B. The characterise stage checks
this before anything is simulated and fails on a missed class, naming the sample, the cell and the class.

The count of transients is taken on the committed index as the points of each series, summed over the series of
the plan. The stage counts the same from its plan and fails when the file states another number, on any run of
every configured cell. A run of fewer cells prints its count and compares nothing. A new committed index changes
the count, so the file is updated with it, and the message of the failure gives the new number. An unknown cell
or input, an unknown key, an empty or repeated input, a count that is not a positive whole number and a file that
does not parse are errors naming the file and the entry.

The stage writes CELL/sample.json beside points.csv with the inputs in full and those with pin capacitance only.
The Liberty stage and ``unceff check cp-load`` read it, so they follow what was simulated rather than the command
line, and a cell folder without it is an error. The off-grid check at unseen points takes its inputs from the same
list of inputs in full.

Today's sample takes one input of each cell with more than one, and both inputs of ebufn_2. nand2_1's is B, the
input that the path case times.

==========  ==============  ================================  ==============================================
cell        in full         pin capacitance only              why this input
==========  ==============  ================================  ==============================================
inv_1       A                                                 the only input
nand2_1     B               A                                 the second stage of the path case
a22oi_1     A1              A2, B1, B2                        the input of the own checks ac, cin-edges,
                                                              hookup and corners
nand3_4     A               B, C
buf_8       A                                                 the only input
mux2i_2     S               A0, A1                            binate, so it reaches both senses into Y
fa_1        CIN             A, B                              reaches COUT and both senses of SUM, and it
                                                              is the carry of a ripple adder
ebufn_2     A, TE_B                                           A to Z, and the enable and disable arcs
inv_2       A                                                 the only input
inv_4       A                                                 the only input
inv_8       A                                                 the only input
==========  ==============  ================================  ==============================================

The path case
-------------

A path case times one short path of the library's own cells in OpenSTA and in ngspice, stage by stage.
tests/cases/paths/five_stage.toml is the first: inv_1 A to Y, nand2_1 B to Y with A=1, a22oi_1 A1 to Y with A2=1
B1=0 B2=0, nand3_4 A to Y with B=C=1 and buf_8 A to X, into 5 fF, at input slews of 50 ps and 500 ps on both
input edges. Each stage's output drives the next stage's timed input with no wire between them. A case names each
stage's cell, timed input, output and held side inputs with their levels, then the load, the slews and the edges.
The reader refuses an unknown cell, a pin that the cell's function.json lacks, a side input without a level, a
timed input that is also held, and a held state in which the timed input does not move the output, naming the file
and the stage.

``unceff path --case FILE --build BUILD --corner CORNER`` writes the path's Verilog, in which every side input is
a top-level port (u2_a for A of stage 2) and net pK is the output of stage K, and fills tcl/path_case.tcl. OpenSTA
reads lib/unceff_CORNER.lib, holds every side port with ``set_case_analysis``, sets the input transition of each
slew and ``set_load`` on the output, and prints the arrival and slew of every stage pin and report_dcalc of every
timing edge of each stage. The same deck then runs in ngspice (spice/path.sp). It holds the kit's models, the
extracted cells, VPWR and VPB at the supply and VGND and VNB at 0 with no metering, a DC source on each side port and
the path input's edge, the run's input edge stretched to the input slew exactly as the arc bench stretches it
(``edgeVolts`` and ``heldEdge`` of src/characterise/bench.h, which every bench uses). The transient runs in a forked worker, one thread,
with a step of 1/20,000 of a window that is twice OpenSTA's path delay. Crossings are taken at the library's
thresholds, and the results go to path/CASE.CORNER.csv under the corner's build folder, one row per stage, edge and
slew and one for the whole path.

Case analysis alone does not time a stage by its held state in OpenSTA 3.1.0. It still merges into the output's
slew the slews of arcs it has made false, from the held pins and from the timed pin's ``when`` arcs of other
states. On the five-stage path at 50 ps falling it gives a22oi_1's Y a rising slew of 1,678.7 ps against 1,196.2 ps
from the held state's own arc, and nand3_4 behind it inherits that slew (unit test
``PathSlew.FiveStagePathAtFiftyPicosecondsFallingNeedsTheDisables``, on a slice of a full ramp library in
tests/cases/paths/). Disabling the top-level ports does not remove the merge. So OpenSTA runs twice. The first run
with case analysis alone lists every timing edge of each timed pin with its ``cond``. We keep the edge whose cond
holds in the held state and disable each other one by its cond, the unconditional edge too, while a pin whose edges
carry no cond keeps its one edge. The second run adds ``set_disable_timing`` on every held instance pin and on those
edges. A stage's output slew in that run must equal the slew that report_dcalc gives for the kept edge at the
stage's own input slew and load, within 0.5 % or 0.1 ps, whichever is larger, and a stage that differs fails the
run by name.

``unceff check path-case`` runs the five-stage case at each corner of the run and passes when every stage and the
whole path lie within 10 % of ngspice and every slew agrees. A miss names the corner, edge, slew, stage and error.

Routed paths and their nets
---------------------------

The path case above joins its stages with no wire. The routed paths of config/paths.toml put real wires between
them. There are six, of three or four stages each, and each stage states the length of the wire from its output to
the next stage's timed input (to the output port after the last stage), from 5 um to 500 um. Together they use each
of the user's six cells at least twice and every arc class: negative and positive unate, both senses of mux2i_2's S
and of fa_1's CIN to SUM, both outputs of fa_1, and the enable of ebufn_2 to either level. Wires above 100 um hang
behind buf_8 or nand3_4 only. Every path runs at input slews of 50 ps, 500 ps and 1.2 ns, inside the slew axes of
both corners (design review, row 19), into 5 fF.

=============  ======  ==================================================================================
path           edges   stages (wire after each)
=============  ======  ==================================================================================
long_nand      both    inv_1 (10 um), nand3_4 A (500 um), a22oi_1 A1 (20 um), buf_8 (400 um)
mux_select     both    buf_8 (200 um), mux2i_2 S with A0=1 A1=0 (30 um), mux2i_2 S with A0=0 A1=1 (15 um),
                       nand2_1 B (5 um)
adder_sum      both    inv_1 (10 um), fa_1 CIN to SUM with A=B=0 (25 um), fa_1 CIN to SUM with A=1 B=0
                       (10 um), nand3_4 A (300 um)
adder_carry    both    nand2_1 B (10 um), fa_1 CIN to COUT with A=1 B=0 (40 um), a22oi_1 A1 (10 um),
                       buf_8 (500 um)
enable_high    rise    inv_1 (10 um), ebufn_2 TE_B to Z with A=1 (50 um), nand3_4 A (150 um), inv_1 (5 um)
enable_low     fall    buf_8 (100 um), ebufn_2 TE_B to Z with A=0 (20 um), mux2i_2 S (10 um), ebufn_2 A
                       to Z with TE_B=0 (30 um)
=============  ======  ==================================================================================

An enable stage is timed on its enabling edge only. The other path edge would disable ebufn_2 and leave the next
stage's input floating, so each enable path lists one edge, and the two paths together take Z to both levels.

``unceff nets`` works in four steps for every path and corner.

1. **Estimate.** Before anything is routed, each stage is looked up in its driver's own tables (the build's
   figures on the committed index) at every path edge and input slew. The load is the wire's length at
   0.09 fF/um times a margin of 1.25, plus the receiver's largest Cin over its table (the path load after the
   last stage), plus a three-state output's own capacitance, because ebufn_2's tables are indexed by the whole
   net. 0.09 fF/um is rounded up from the 0.087 fF/um of a straight met1 wire of 100 um that OpenRCX extracted
   between two inv_1. The input slew of a stage is the slew that the stage before it gives at its estimated
   load. A stage whose load lies above its driver's top load index, or whose input slew lies outside the
   driver's slew axis, refuses the whole set before any path is routed, naming path, corner, edge, input slew,
   stage and bound (design review, row 12). 500 um behind a22oi_1 is such a stage at ss_n40C_1v28.
2. **Route and extract.** The generator writes the path's Verilog (as the path case names it: pK is the output
   of stage K, uK_PIN the port that holds a side input) and a placement file. tcl/route.tcl reads the
   platform's tech and cell LEF, places every cell at its fixed site on the middle of three rows with each
   wire's length as the gap to the next cell, places the ports (the path input on the left, the output on the
   right, held ports below their cell), and routes with ``global_route`` and ``detailed_route`` on met1 to met5
   with the set count of iterations. There is no placement step, buffering, resizing or repair. OpenRCX then
   extracts the wiring with the platform's rules and writes SPEF and DEF.
3. **Read.** src/net/ reads the Verilog and the SPEF into one RC network per net, with its grounded and
   coupling capacitors, resistors, driver pin and receiver pins. The reader refuses a line it cannot parse, a
   file cut inside a net, a pin or net that the Verilog lacks, a net without exactly one driver and a node that
   no resistor joins to the driver, naming the file and line. Each stage's load is then taken again from the
   extracted net and must lie at or below the top load index. nets.csv lists every net's totals, and
   tests/nets_readback.py compares them with tools/spef_sums.py, a second reading of the SPEF, within 1e-9
   relative.
4. **OpenSTA and ngspice.** tcl/read_spef.tcl reads the corner's library, the Verilog and the SPEF and fails on
   any warning or error and on any driver that ``report_parasitic_annotation`` finds unannotated. A cell that the
   written library leaves out (ebufn_2 today) is read from a library of its own, assembled from the same
   figures as the liberty stage would, because the read check is about the nets. The path deck then runs in
   ngspice.

The path deck (spice/path_routed.sp, filled by ``routedPathDeck`` in src/path/routed.cpp) holds the kit's models,
our Magic-extracted cells with each pin on its node of the network, and every network's resistors and capacitors.
Node names are the SPEF's in lower case with ``:`` as ``__``. A coupling capacitor that both of its nets list (the
same two nodes and the same value) is placed once. The supplies and bodies are as in the path case, each held
input is a DC source on its port node, the path input drives p0's port node and 5 fF sits on the output port's
node. The deck runs in one forked worker per path and corner, at every path edge and input slew, with a first
window of twice the estimated path delay (2 ns at least) that doubles while a node ends short. Crossings and slews
at the path ports and at every cell input and output pin go to routed/PATH.CORNER.csv under the corner's build
folder.

An enable stage needs more than one edge (design review, row 11). Left disabled, ebufn_2's Z leaks to the held
level before it is enabled, so its timed edge would start near the end rail. The path input therefore pulses first
and the data input steps, so that the stage is (1) enabled with the data at the opposite level, (2) disabled,
(3) given its held data level and (4) enabled by the timed path edge. Each step lasts one edge length plus one
window. When the enable pin crosses its delay threshold in step 4, the stage's output must lie within 10 % of the
supply of the opposite rail, or the run fails, naming path, stage, corner, edge, slew and the voltage. The
pre-pulse edges sit on two more sources in series with the path input, one ``alter`` each, because ngspice keeps
only the first 1023 characters of a command and three edges of the driver shape do not fit in one.
``Session::command`` refuses a longer command rather than let it be cut.

Every output of a cell that is not on the path runs to a port of its own above the cell (u2_cout for COUT of
stage 2), so that every driver of the path lies on an extracted net. The wire to such a port loads that output in
OpenSTA and in ngspice alike.

Every file of a path lies in CORNER/paths/PATH/ and CORNER/routed/ under the build, so a path that fails keeps
what it wrote and leaves the other paths alone. Paths run in parallel, one process each. ``unceff nets
--estimate`` runs the estimates alone and writes CORNER/paths_estimated/PATH.csv.

Receivers and unceff's own stage delay
--------------------------------------

A receiver draws its Miller charge unevenly over its input edge, so its driver sees a load that changes during
the edge. src/path/dcalc.cpp times a stage from its driver's own tables with each receiver taken one of three ways.

=================  ===========================================================================================
receiver model     load on the driver
=================  ===========================================================================================
(a) Liberty        the pin's rise or fall capacitance, as the liberty stage assembles it
(b) charge Cin     the arc-level Cin (10 % to 90 % of the swing) at the receiver's own input slew and load
(c) piecewise      receiver capacitances 1 and 2 of the arc-level tables at the receiver's own slew and load,
                   split at its delay threshold
=================  ===========================================================================================

A receiver is a list of pieces, each a span of its own input swing (as a share in the direction of its own edge)
with a capacitance, so that more pieces can come later. The stage delay is the driver's delay table at the load
seen up to the driver's delay threshold. The slew is the table slew at the load seen from the lower slew threshold
to the delay threshold, weighted by that span's share of the slew span, plus the table slew at the load seen from
there to the upper threshold, weighted likewise. The shares are taken in the direction of the driver's own edge, so
a falling output passes the upper voltage threshold first. With the 20, 50 and 80 % thresholds of both corners this
is half the table slew at C1 and half at C2. Models (a) and (b) give one load for both parts.

Along a path, a receiver's capacitance depends on its own input slew, which depends on its driver's load. Each
pass therefore works out every receiver from the path output backwards, at the input slews of the pass before and
at its own load (the next receiver's capacitance over its whole swing, or the path load), and then times the stages
in order. The first pass starts every receiver at the path input slew. A path has settled when no stage's output
slew moves by 0.1 % of itself from one pass to the next. It must settle within 20 passes (``kPassLimit``), or the
run fails naming the stage that moved most and by how much. A stage's cell that was not given, a series without
arc-level tables (or with the pin capacitance points of a CI sample only) and a receiver slew outside its table's
slew axis are refused, naming path and stage.

The piecewise receiver is played back in ngspice as a switched capacitor (spice/receiver.sp, written by
``switchedReceiver``). A voltage-controlled source copies the receiver node onto a 1 fF capacitor behind a
zero-volt meter, and a behavioural current source draws from the node that meter's current times the present
piece over 1 fF. The piece is picked from the node voltage, with the comparison set by the edge: a rising edge
meets the lowest split first and a falling one the highest, so either edge gets piece 1 first (design review, row
26). A falling two-piece element at 1.28 V reads ``i=i(vrx)*(v(n) > 0.64 ? 2 : (8))`` with the pieces in fF. The
element is therefore built for one edge direction and must see transients of that direction only, and it is not a
latch: a node that crosses a split back returns to the earlier piece.

``unceff check receivers`` holds model (c) against ngspice on every stage of the five-stage path case, at each
corner, on both path edges at 50 ps and 500 ps. Each stage runs alone (spice/stage.sp, src/path/stage_bench.cpp):
its driver's extracted cell, driven by the run's input edge at the input slew that model (c) gave the stage, into
the next stage's extracted cell, whose output carries the load that model (c) gave that receiver (the path load
after the last stage). unceff's delay and slew under model (c) must lie within 5 % or 2 ps of that run, whichever
is larger. A receiver that misses on some stage is left out of unceff's delay calculation, so no stage into it is
timed, and it must stand on signoff/pending as ``own:receivers:CELL/PIN/CORNER`` with its worst error, or the check
fails; a listed receiver that agrees everywhere fails the check too, until its row goes. The whole path under
model (c) must then lie within 10 % of the ngspice run of the path case, unless a receiver on it is left out.
Models (a) and (b) are reported beside (c) and not gated. The figures of each run go to
checks/receivers/receivers.csv under the corner's build folder.

The size-ratio study
--------------------

The arc tables give Cin and Cp over input slew and load. The study adds the third axis, the size ratio of a driver
to its load, by repeating the two-stage chain experiments of section III of the FinFET inverter-chain study on our
cells, and it answers the question our user asked: how far off is a driver's delay when its load is taken as the
receiver's Liberty pin capacitance rather than the Cin that the receiver shows at its own slew and load.

A chain is an input edge into stage 1, stage 1 through a zero-volt meter into the input of stage 2, and stage 2
into CL on each of its outputs. spice/chain.sp holds the frame of the deck, and ``chainDeck``
(src/study/chain.cpp) writes each chain into it with its own sources and loads, so the chains do not touch and one
transient serves them all. A worker still loads one deck.

==========================  ==========================================================================
element of chain CHAIN      role
==========================  ==========================================================================
``vin_CHAIN``               the input edge of stage 1, a PWL altered for each transient
``xd_CHAIN_K``              copy K of stage 1, the driver
``vd_vpwr_CHAIN``           stage 1's supplies, metered (bodies on unmetered ``vd_vpb_CHAIN`` and
``vd_vgnd_CHAIN``           ``vd_vnb_CHAIN``)
``vmeter_CHAIN``            zero-volt source from ``mid_CHAIN`` to ``rx_CHAIN``, the charge into stage 2
``xr_CHAIN_K``              copy K of stage 2, the cell's metered copy where it has one
``vr_PORT_CHAIN``           stage 2's supplies: the kit's pair and the measured output's own pair
                            metered, quiet supplies and bodies not
``vr_PIN_CHAIN``            a side input of stage 2 at its level, altered for each series
``cl_r_OUT_CHAIN``          CL on each output of stage 2, all at the same value as in the arc bench
==========================  ==========================================================================

A size multiple is that many parallel X lines of the cell, never ``m=`` on the X line. Each sky130 transistor is a
subcircuit with its own ``mult``, so an ``m`` on the cell's line would scale only the cell's capacitors (inv_1
drives 90.07 uA at m=1 and at m=4, and 360.26 uA as four X lines, in the probe of design-review finding 15). Identical copies share every node.

The bench saves only the nodes and branches the chains are measured from, in ``save`` lines of at most 200
characters, because ngspice drops the end of a longer command line without a word (four chains into fa_1 lost
their last vectors that way). A transient that ends in an error gives each chain a failed point with the reason,
so no point goes missing from a job's records.

Each chain point keeps two recorded points in the form of points.csv, one a stage, side by side in a row of
jobs/NAME/chains.csv: stage 1 from its input to ``mid`` with the input source's charge and its own supplies, and
stage 2 from ``mid`` to the measured output with the meter's charge and its supplies. The figures follow without a
simulator.

======  ==========================================================================================================
figure  definition
======  ==========================================================================================================
Cin1    charge of ``vin`` while the input moves from 10 % to 90 %, over 0.8 Vdd
Cp1     stage 1's Idd - Iss charge less the meter's charge, both while ``mid`` moves from 10 % to 90 %, over
        0.8 Vdd, each with the sign of the edge so that more charge into stage 2 than stage 1 delivered is negative
Cin2    the meter's charge while ``mid`` moves from 10 % to 90 %, over 0.8 Vdd (every copy of stage 2)
Cp2     stage 2's Idd - Iss charge while its output moves from 10 % to 90 %, over 0.8 Vdd, less CL
d1, d2  input to ``mid``, and ``mid`` to the output, each at the delay thresholds; the total is their sum
slew    of ``mid`` between the slew thresholds, over slew_derate_from_library
======  ==========================================================================================================

Experiments
~~~~~~~~~~~

config/study.toml sets the experiments. Each runs at input slews of 50 ps, 500 ps and 1.2 ns, both input edges, at
both corners.

==========  ==========================  ==================================  ==========================  =====================
experiment  stage 1                     stage 2                             CL                          input edge of stage 1
==========  ==========================  ==================================  ==========================  =====================
E1          inv_1                       inv_1 as 1 to 5 copies              2, 5 and 20 fF              straight ramp
E2          inv_1                       inv_1 as 1 to 5 copies              5 fF times the copies       straight ramp
E3          inv_1 as 1 to 5 copies      inv_1                               5 fF                        straight ramp
E4          inv_1, inv_2, inv_4, inv_8  every arc, side state and edge of   the 7 loads of the base     the library's edge
                                        every configured cell               load axis
==========  ==========================  ==================================  ==========================  =====================

E1 to E3 drive stage 1 with a straight ramp, as the FinFET study did. E4 drives it with the library's own input
edge, because its d1 is predicted from the driver's own table and a ramp into inv_1 alone is up to 18 % fast
against that table at 1.28 V. E4's drivers are the kit's own inverters, characterised into both libraries like
every other cell, so each d1 is looked up inside its driver's own axes. The base load axis of a cell is the
configured count of loads, geometric between the ends of its committed axis; each is a point of the committed
index. A three-state output's loads are the net as OpenSTA looks it up, and the deck gets the index less the
output's own capacitance (``deckLoad``).

A job is one deck: E1, E2 and E3 one each, and E4 one for each cell and input (E4.CELL.INPUT), holding a chain
for each driver. The first window of a transient is twice the span that the tables give (d1 and the driver's
transition at the receiver's Cin, then d2 and stage 2's transition), or 1 ns plus twice the slew in E1 to E3, and
the engine doubles it while an output is still moving. The completion record and its hash work as in the
characterise stage: the hash covers the deck, every netlist, corner.json, the edges, the engine's counts and every
transient's drives.

==========  ==============================  ===================================================
count       full study, a corner             limit
==========  ==============================  ===================================================
E1 to E3    30 transients of 5 chains
E4          2,058 transients of 4 chains    98 series at 3 slews and 7 loads
all         2,088                           ``limits.transients`` of config/study.toml, 2,088;
                                            a larger plan is refused before anything runs
==========  ==============================  ===================================================

Predictions of E4
~~~~~~~~~~~~~~~~~

For each E4 point the study predicts the chain's delays from the library's own tables, on the figures of the
build's edge (a figures file of another edge is refused).

- d1 (a) is the driver's delay table at the input slew and the receiver's Liberty pin capacitance of that edge,
  ``rise_capacitance`` or ``fall_capacitance`` as ``assembleCell`` writes it.
- d1 (b) takes stage 2 as the Cin of its own arc-level table (that arc, side state and edge) at the slew and load
  it sees. The slew depends on the load, so it starts from the pin capacitance, and each round looks up the
  driver's transition at the last Cin and then the receiver's Cin at that transition and the receiver's load.
  It settles when Cin moves by at most 0.01 % of itself, within ``limits.rounds`` rounds (20). A prediction that
  has not settled is not given, and the point stands in the run's left-out list.
- d1 (c) takes stage 2 as the piecewise receiver of unceff's own delay calculation (Receivers and unceff's own
  stage delay, above): C1 and C2 of its arc-level tables, split at its delay threshold, settled as in (b), with d1
  at C1 and stage 2's input slew from C1 and C2 by ``stageTiming``. Stage 2's input slew is also predicted under
  (a) and (b), and each is held against the chain's own slew at that node.
- d2 is stage 2's own delay table at the slew measured at its input and its load. It shows how well the library's
  input edge stands in for a real driver's edge.

Each is held against the chain, as (predicted - chain) / chain and in ps. study/E4.csv holds every point,
study/E4_d1.csv the median and worst of (a), (b) and (c) and of the three slews per cell and edge with the count of
points where (b) is closer,
and study/E4_d2.csv the d2 errors per cell, edge and driver with the library's edge. ``unceff study`` prints the
totals of each corner, and says plainly whether (b) is closer than (a).

A three-state series (ebufn_2's TE_B) reports d1 and Cin2 only. The chain has neither the disable bench's pull
resistor nor the enable bench's release step, so its d2 and Cp2 are not measured and study/E4_not_measured.txt
names each such point. A cell of two outputs puts each output's stage on a metered pair of its own, so stage 2's
Cp2 follows the measured output.

Outputs and runs
~~~~~~~~~~~~~~~~

``unceff study`` plans, runs the jobs without a matching record, and writes study/E1.csv to study/E4.csv of each
corner (ps and fF) from the job records. ``make lib`` runs the whole study after the liberty stage, and CI runs
the part that config/ci_sample.toml names under ``[study]``: E1 at 5 fF, and E4 on buf_8 A to X at 500 ps. A
failed chain point is never given a default; it is written with its reason, and it stands in the run's left-out
summary, which sets exit status 3. tools/study_plots.sh draws the study's Figs. 3, 5, 7 and 8 with tools/study.gp
(gnuplot) into each corner's study folder at 500 ps, for the experiments the build ran, and names those it could
not draw.

Bad settings fail before any job folder changes: zero copies, a load or slew that is not positive, an E4 pin that
is not an input, an arc whose input the build holds for its pin capacitance only (no arc-level table), and a
driver that the configuration does not hold. tests/study_inputs.sh runs these on CI's finished build and checks
that no file of the study changed.

Checks
------

``signoff run signoff/unceff.toml`` is the project's sign-off. It reads the libraries of both corners, with the same
eleven cells as config/unceff.toml (ebufn_2 is left out of both libraries, so its presence stands on
signoff/pending), simulates them again on our extracted netlists (``netlist`` in the configuration)
and ends with a verdict line. Only ``SIGNOFF PASS`` is signed off, and ``SIGNOFF OPEN`` means that everything that
failed stands on signoff/pending. signoff/unceff.limits.toml is the locked part and keeps the command's default
bounds. signoff/unceff.toml also holds two planted faults, each of which must fail.

=========  ====================================================================  ==================================
group      what it judges                                                        bound
=========  ====================================================================  ==================================
logic      every input vector against the Liberty function                       outputs settle within 10 % of a
                                                                                 rail
liberty    OpenSTA reads the library with no warning and Yosys reads it.         any miss fails
           Voltage, temperature, pins and area agree with the other views, and
           senses fit the function.
arcs       delay and transition tables on and between index points, the slowest  5 % or 2 ps for tables, a factor
           state for an arc, pin capacitance                                     of 1.35 for pin capacitance
reference  median error against the kit's tables at tt_025C_1v80. ss_n40C_1v28   10 % for extracted netlists
           is marked ``unlike_kit``.
fault      tests/faults/cp_keeps_load.patch leaves CL in Cp, and                 must fail, saying that Cp follows
           tests/faults/cp_load.sh rebuilds unceff in build/fault-check, reruns  the load
           the measure step and runs ``unceff check cp-load``
fault      tests/faults/receiver_drops_upper_slew.patch takes unceff's stage     must fail, naming stage 3
           slew at the load up to the delay threshold alone, and                 (a22oi_1 A1 -> Y)
           tests/faults/receivers.sh rebuilds unceff in build/fault-receivers
           and reruns ``unceff check receivers`` at the lowest corner, which
           simulates the stages again
=========  ====================================================================  ==================================

Our own checks are ``unceff check NAME`` subcommands and scripts under tests/ and tcl/. A check that cannot run
fails. ``unceff check --help`` lists which of the ``unceff check`` names run ngspice and which read the build only. tests/own_checks.sh runs all of them except engine_memory and the unit tests, which ``make test`` runs. For
each written library (every build/sky130_fd_sc_hd/\*/lib/\*.lib, the files that the sign-off reads) it runs the read
check and both map cases, then the edge_files check of the configuration and every library, then ``unceff check``
cp-load, ac, ac-fa_1, cin-edges, edge, hookup, corners, unseen, disable, dcalc, path-case, receivers,
receiver-integ, study-copies, study-fixed-load, study-tristate, study-batch, study-cin-ratio and study-cp2, and
prints a PASS, FAIL or MISS line for each. A MISS is a
failing check whose name matches a row ``own:checks:NAME`` of signoff/pending (a slash in NAME stands for a space,
and ``*`` matches any text), and it fails no run. A listed check that passes fails the run instead, so that a stale
row gets removed. The script ends with ``N listed misses`` and ``N passed, N failed``, and exits non-zero on any
failure.

================  ==============================================================  ======================================
own check         what it does                                                    bound
================  ==============================================================  ======================================
read_check        tcl/read_check.tcl has OpenSTA read one library and scans its   any Warning or Error line fails
                  log
map_check         tests/map_check.sh maps tests/cases/map/small.v with            only library cells are left
                  tcl/map_check.ys, and a copy of the library without any
                  inverter (a cell whose one function is ``!A``) must fail in
                  ABC (cases ``maps`` and ``no_inverter``)
edge_files        tools/edge_files.py on config/unceff.toml's [edge], config/     one file names the edge, and every
                  edge.toml, signoff/unceff.toml's include and every written      row is the edge within 1e-7 of its
                  library: a driver edge must be config/edge.toml in all three,   span between the slew thresholds
                  and a ramp must give the sign-off no ``[models] waveform``.
                  Each cell must name a defined ``normalized_driver_waveform``.
cp-load           Cp at the smallest and largest load of the middle slew, for     the change is less than half the
                  every arc, side state and edge of each input in full            change in CL
ac                small-signal Cin and Cp from ``ac`` runs (spice/ac.sp,          within a factor of 1.5, and the two
                  ``ngspice -b``) on a22oi_1, A1 rising, Y falling with A2=1      frequencies (100 MHz and 1 GHz) within
                  B1=0 B2=0, and on buf_8, A rising, X rising, each at the        1 % of each other
                  middle slew and load, with the point's load on every other
                  output
ac-fa_1           the same on fa_1, A rising, SUM falling with B=1 CIN=0, a       as ac
                  check of its own so that its result stands apart
cin-edges         the input charge of both edges of the same arc, integrated by   each within half our rise to fall
                  ngspice's ``meas`` (spice/edge_charge.sp) at the point where    difference, which must be at least 2 %
                  our two edges differ most                                       of their mean
edge              a22oi_1 A1 behind inv_1 against the stored edge stretched to    the delay within 2 % of inv_1's, a
                  the same slew (spice/edge_driver.sp), and the stretched edge's  ramp outside 2 %, and each slew
                  slew on a deck at both ends of the base slew axis               within 0.5 %
hookup            Cp on the same arc at 0.5 ns and 5 fF with the bodies apart     the two differ by more than 1 fF
                  and with them tied to the metered supplies
corners           one point of a22oi_1 at both corners                            delays differ by more than 5 %, and
                                                                                  the folders differ
unseen            CELL/unseen.csv of every cell, verified against the seeded      no missed arc without its row on
                  draw and figures.csv, and the ``own:unseen:`` rows of           signoff/pending, no row whose arc
                  signoff/pending                                                 passed, every file present and
                                                                                  verified
disable           ebufn_2's disable in both states at the middle slew and at      delays finite, both open-pull points
                  the smallest and largest load, the same at the smallest load    fail with ``no crossing``, and within
                  with the pull open, and at the first slew and largest load      a factor of 1.5 of the hand figure
                  against R C ln(1/0.9) on the whole net
dcalc             OpenSTA's report_dcalc of ebufn_2, A to Z on both edges, at     5 % or 2 ps
                  the middle slew with TE_B held at 0, with ``set_load 0.0005``
                  (the first index point) and with the load of the middle of
                  the first load interval (between index points), against the
                  arc bench with that set load as CL on Z. The check writes its
                  own library of ebufn_2 from the build's figures, because the
                  configuration leaves the cell out of the written ones.
path-case         tests/cases/paths/five_stage.toml at each corner, OpenSTA       every stage and the whole path within
                  against ngspice (The path case, above), and unceff's own path   10 %, every OpenSTA slew on its held
                  delay under receiver model (c) against the same ngspice runs,   arc within 0.5 % or 0.1 ps, unceff's
                  unless a receiver on the path stands on signoff/pending         path within 10 %
receivers         every stage of the five-stage case under receiver models (a),   model (c) within 5 % or 2 ps on every
                  (b), (c) and (c') against the stage alone in ngspice (Receivers  stage, a receiver that misses listed
                  and unceff's own stage delay, above)                            by name on signoff/pending
receiver-integ    receiver capacitances 1 and 2 of a22oi_1 A1 (A2=1 B1=0 B2=0)    each of the four within 5 %
                  at the middle slew and load of the lowest corner, both edges,
                  10/50/90 and 20/50/80 splits, against ngspice's own ``integ``
                  of the input current between its ``meas`` crossings
                  (spice/receiver_charge.sp, ``ngspice -b``)
study-copies      an ``op`` run at the lowest corner of one and of four copies    four copies drive 4 times the current
                  of inv_1 (X lines of the chain deck), each input at the supply  of one within 0.1 %
                  and each output held at half of it through the meter
study-fixed-load  E4 with no stage 2 at every corner: inv_1 behind the library's  d1 within 2 % or 2 ps of inv_1's own
                  edge into 2 fF through the meter, at 50, 500 and 1200 ps on     delay table
                  both edges. 2 fF is about the input capacitance of one inv_1,
                  and it lies inside inv_1's load axis and off its index at both
                  corners
study-tristate    E4 on ebufn_2 behind inv_1 at the lowest corner, with a chain   d1 and Cin2 finite in all six series,
                  into A and one into TE_B in one deck, at 500 ps and the         and the four three-state series marked
                  smallest load of the E4 load axis                               and named as not measuring d2 and Cp2
study-batch       one E1 point (inv_1 into 5 copies, 500 ps rising ramp, 5 fF)    d1, d2, Cin1, Cp1, Cin2 and Cp2 within
                  on the chain bench and again as a batch deck with every source  1 %
                  written out, with d1 and d2 from ``meas`` and the charges from
                  ngspice's ``integ`` of the input source, the meter and each
                  stage's metered supplies
study-cin-ratio   study/E1.csv of every corner, which the study subcommand        Cin2 into 5 copies over Cin2 into 1 in
                  writes                                                          [4.5, 5.5] at 500 ps and 5 fF on each
                                                                                  edge
study-cp2         study/E4.csv of every corner and buf_8's figures.csv            buf_8's Cp2 at its load nearest
                                                                                  36.5 fF within a factor of 1.5 of the
                                                                                  arc bench's Cp at the chain's middle
                                                                                  slew, for each edge and driver
engine_memory     1,000 transients in one session (tests/engine/memory_test.cpp)  200 MB resident, 20 MB of growth
unit tests        ``unit_tests`` under ctest, on the parsers, the bench           all pass
                  arithmetic, the stage split, the measure step, tables, the
                  grid, the arc tables, the Liberty writer and the logic of
                  the checks
tools tests       ``python3 -m unittest discover -s tests/tools``, on             all pass
                  tools/liberty_tables.py, tools/results.py, tools/release.py,
                  tools/include_order.py, tools/edge_files.py,
                  tools/study_tables.py, the report of tests/own_checks.sh
                  and tests/map_check.sh
include order     tools/include_order.py on src/ (Source layout, below)           no include of a higher folder
================  ==============================================================  ======================================

The edge check holds the stored pre-driver edge against the cell it stands for, at ss_n40C_1v28 on both input
edges of a22oi_1 A1 (A2=1 B1=0 B2=0) into the middle load of its index. In one deck, a22oi_1 is driven by our
extracted inv_1, whose own input is the 50 ps ramp the shape was measured with, and beside it by the stored edge and
by a ramp, each stretched to the slew measured at the first copy's input. The slew is 300 ps, where the edge's tail
still moves the delay, and inv_1's load is found by up to four search decks of nine loads each, until the slew lies
within 2 % of 300 ps. A ramp of the same slew must miss by more than 2 %, or the check fails as unable to tell the two
apart. The check refuses a run whose edge is a ramp. It keeps its decks and logs (edge_search_N, edge_driver and
edge_slews) in the corner's checks folder.

The map check is why buf_8 is in the library. With inv_1, nand2_1, a22oi_1 and nand3_4 alone, Yosys's abc lacks a
buffer cell and stops with ``ABC failed with status B``. With buf_8 the library maps, and the copy without
inverters still fails in ABC. The copy drops every size of inverter, because with inv_2 in the library a copy
without inv_1 alone maps onto inv_2 (own checks after the CI sample run of 7bfade2).

``make test`` builds unceff and runs the include-order check, ctest and the tools tests. The build goes through
ccache where it is installed, with its objects in build/ccache and paths taken relative to the project. The sign-off
copies the project with its build folder for the planted fault, so tests/faults/cp_load.sh in that copy compiles
only the file that the patch changed. Measured with ``time`` on two cores, that build took 7.8 s with the fault
applied, where the unceff target took 182 s from nothing. ``bash .ci/run`` installs the Debian packages it lacks,
python3 and ccache among them, and fails when ngspice, magic, sta, yosys, signoff or ``$PDK_ROOT`` is missing. It runs
``make test``, removes build/sky130_fd_sc_hd, runs ``unceff run --sample config/ci_sample.toml`` on the committed
index, runs the whole sign-off and tests/own_checks.sh on the library it has just written, and prints
signoff/pending. It fails when a test fails, when the sign-off verdict is
neither PASS nor OPEN, when an own check fails, or when an accuracy item (``arcs``, ``reference`` or ``accuracy``)
stands on signoff/pending. It ends by printing the time of each part.

The release rule
~~~~~~~~~~~~~~~~

A library is released only when the own checks and the release sign-off have passed on exactly the files that are
on disk. ``make release`` runs tools/release.py after ``make lib``, by hand and on the full library. It checks the
following in this order, and the first that fails ends the run with one line ``release refused:`` giving the reason
and exit status 1.

1. signoff/pending holds no row. Blank lines and lines starting with ``#`` are no rows, and the refusal counts the
   rows and names their keys.
2. build/own_checks/report.txt is whole and holds no FAIL or MISS line, and its sha256 list matches the files that
   the ``lib`` globs of signoff/unceff.toml and its includes give now, with no file more or less.
3. Every lib/left_out.txt beside a library is empty, because a library with a cell left out is not the full library.
4. ``signoff run --release signoff/unceff.toml`` exits 0 with a ``SIGNOFF PASS`` verdict as its last line, and no
   library changes while it runs. Its output is shown as it runs.

A release prints ``release:`` lines giving the sha256 and path of each library. For the tests the sign-off program
can be replaced with ``--signoff``, and tests/tools/test_release.py puts the stub scripts of tests/cases/release/
there.

tests/own_checks.sh writes the report. It hashes the libraries before the checks and again after them, and a library
that changed in between fails a check named ``libraries``. The report is drafted in build/own_checks/ and renamed to
report.txt when the script ends, and the script removes any earlier report when it starts, so a cut run leaves no
report at all. Its lines come in this order:

============================================  =================================================================
line                                          holds
============================================  =================================================================
``generator tests/own_checks.sh``             the first line, naming the script
``library SHA256 PATH``                       one for each library found when the checks started
``PASS NAME``, ``FAIL NAME``, ``MISS NAME``   one for each check, named as on the console
``summary P passed F failed L listed``        the last line, with the counts of the three kinds
============================================  =================================================================

A report is refused when its last line has no newline, when a line does not parse or stands out of this order, when a
library is named twice, or when the summary disagrees with the lines.

CI runs ``make release`` after the own checks while rows stand on signoff/pending, and fails unless the release is
refused for that reason. This refusal passes nothing else. With no row left, CI does not run the release.

Source layout
-------------

The sources lie in one folder of src/ per part. A file includes headers of its own folder or of a folder below it,
never of one above, and src/main.cpp sits on top of them all. The order, lowest first, is this line, which
tools/include_order.py reads::

    folder order: common spice extract cell measure liberty characterise net study path check

Each part lies below the parts that call it. characterise/flow.cpp runs every stage and calls the Liberty writer,
so liberty and measure lie below characterise. The size-ratio study in src/study/ builds its chains from the
characterise benches, and our own checks run the stages they check, the study included, so src/check/ is on top.
``make test`` runs tools/include_order.py on src/. It fails on an include of a higher folder, naming the file, the
line and the include, and on an include of a folder that the line does not name.

Results and the benchmark
-------------------------

doc/results.md is the results page, and figures belong there rather than here. Its full tables are in
doc/results_tables.md, which tools/results.py writes from a build folder and its sign-off report, reading the kit's
tables through tools/liberty_tables.py. An input that is missing or garbled leaves a line naming the file in place
of its table, and the script then fails. doc/benchmark.md compares the CPU cost of a point in unceff, where one
worker loads the deck once and alters it for each point, with one ``ngspice -b`` process per deck. bench/points49.sh
runs it in a scratch folder on the 49 points of one a22oi_1 series at ss_n40C_1v28.

The size-ratio study's tables go in doc/study_tables.md. The command
``python3 tools/study_tables.py --build build --commit HASH`` writes them from the study CSVs of both corners, and the
page names the build folder and the commit it was given. The chain tables of E1 to E3 are at 500 ps, one for each edge and CL, with the ratio of 5 copies to 1 in the last row.
The E4 rows of each cell come from E4_d1.csv and E4_d2.csv, while the totals and the medians per driver are taken
again from E4.csv, and the script fails when a summary's counts or library edge differ from E4.csv. Points left out
of E4 are listed one by one up to 29 of a kind and counted by cell from 30 on. Unlike tools/results.py, the script
writes nothing when an input is missing or garbled or a table would be empty, so that the page never shows part of
a study as the whole. E1 and E4 must be present, and an experiment that the build did not run (E2 and E3 in CI)
gets a line saying so.

Not built yet
-------------

The architecture plans more than is built, and each part below stands on signoff/pending under the row named.

- Moments, pi models and effective capacitance of the routed nets (``own:nets:pi_ceff``), our own reduced SPEF
  (``own:files:spef``) and the SDF writer (``own:files:sdf``).
- OpenSTA's timing of the six routed paths against their ngspice crossings, with histograms per arc class
  (``own:paths:timed``), their case analysis (``own:paths:case_analysis``) and the sg13g2_stdcell paths
  (``own:paths:sg13g2``). OpenSTA on the written ss_n40C_1v28 library already fails the specification's 10 % on
  whole paths without wires in which a small cell (inv_1, inv_2, nand2_1, a22oi_1) drives two or more inv_4 or
  inv_8 with a falling output, and is fast there.
- internal_power and leakage_power groups (``own:power:internal_leakage``).
