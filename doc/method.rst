Characterisation method
=======================

Every figure of the written Liberty comes from ngspice batch runs of the kit's own transistor
netlist with the device models that the sign-off simulates (sky130: ``libs.tech/combined`` at
``tt``; sg13g2: ``cornerMOSlv.lib`` at ``mos_tt`` with the PSP OSDI models). The kit description
in ``kits/`` names these files. No delay, slew, capacitance or power value is read from a shipped
Liberty. The cell function, the ``three_state`` expression and the index ranges are read from the
kit's Liberty of the corner, and the area from the kit's LEF.

Targets
-------

Every stage runs for one target: a kit, one of the corners that its description lists, and a
netlist view. The target gives the stage the corner's device model lines, supply and temperature,
the kit's Liberty of that corner (its header and the cells' functions and index ranges), the
view's transistor netlist and the stage's folders and library name. The command line names it with
``--corner`` and ``--view``; without them a stage takes the kit's ``typical`` corner and the
``plain`` view (the kits' schematic netlists), the target that the first release signed off and
that ``make`` runs. That target keeps the first release's folders (``build/bus/KIT/CASE``,
``build/playback/KIT/CASE`` and so on) and library name ``swbus_KIT_CORNER``; any other target
writes its per-case files under ``KIT/VIEW/CORNER/`` and its cell records, runs and grids under
``KIT/VIEW/CORNER/`` for a view other than plain. A corner that the kit description does not list
stops the stage with the corner named, and a stage asked for a corner with no grid or no written
library stops on that corner's missing file, never falling back to another corner
(``tests/test_target.py``). A Liberty file is read once by each command, its header and each cell
group parsed the first time they are asked for, and handed down.

Extracted netlists
------------------

The ``extracted`` view simulates each cell's layout as Magic extracts it from the kit's GDS, with
its capacitances and without resistance. ``swbus extract KIT [--cells ...]`` runs Magic in batch
(``magic -dnull -noconsole -rcfile`` with the kit's own magicrc, both named in the kit
description) on ``magic/extract.tcl``, two processes a cell in a run folder of its own under
``build/extract/KIT/CELL``. The first reads the GDS with ``gds readonly true``, loads the cell and
writes its ``.ext`` file; the second runs ``ext2spice`` on that file alone, with ``cthresh 0``,
no hierarchy and the top cell as a subcircuit. The second step loads no layout, because the
magicrc's search path would find the kit's own ``.mag`` view of the cell. One cell takes 4 to 6 s
on sky130hd, most of it reading the GDS, and 1.3 to 2.4 s on sg13g2.

Magic writes the ports in its own order (sky130_fd_sc_hd__ebufn_1: ``VNB VPB VPWR VGND Z TE_B A``
against the schematic's ``A TE_B VGND VNB VPB VPWR Z``) and numbers and orders its capacitors
differently from run to run (design review DR-31). The written netlist
``netlists/KIT/CELL.spice`` is therefore canonical: the schematic's port order, the transistors
sorted by model, gate and diffusions with the diffusions of each in name order (their areas and
perimeters exchanged with them), each capacitor's node pair sorted, the capacitors sorted and
renumbered, and a title line that names the generator. Two extractions of a cell give the same
bytes (``tests/test_extract.py``), and CI extracts every cell again into ``build/netlists`` and
holds it to the committed file by ``[[rebuilt]]``.

Before a netlist is written its transistors are compared with the schematic's. Transistors of one
model and length on the same gate, bulk and pair of diffusions are merged, with their fingers
(``ng`` times ``m`` in the schematic, one a device in the extraction, since Magic writes each
sg13g2 finger as a device) and their total width. Inner nets, whose names differ, are matched by
refining a label of each net from the merged devices that touch it until no class splits; ports
keep their names. Every merged device must then have its like, with equal fingers and widths
within one part in a million. A cell that the GDS lacks, a port that the layout lacks or adds, an
inner net that its devices cannot tell apart, a ``.ext`` file that ``ext2spice`` cannot read, or
any difference in the transistors fails the command with the cell named, and nothing is written
for that cell. Every cell of both kits matched. The sky130 schematics carry no diffusion areas,
which the extraction adds. Every stage that reads an extracted netlist checks that its ports are
the schematic's, in order.

The extracted view has its own grids (``grids/KIT/extracted/CORNER``) and libraries
(``lib/KIT/extracted/swbus_KIT_CORNER_extracted.lib``), refined by the same search on the same
decks. Its drivers' load axes are sized from the committed library of the view, or from the plain
view's while the view has none; the sta step holds every case's load to the written tables, so an
axis that falls short fails there.

The hdll kit
------------

sky130hdll characterises the sky130_fd_sc_hdll twins of the sky130hd cells (ebufn_1, ebufn_8,
einvp_2 and einvn_4, with inv_1 as the receiver). The kit has no dlxtp cell, so its launch latch is
dlrtp_1, the same positive-level latch with an active-low RESET_B, which the bus ties high. The
library ships only CDL, LEF, GDS, Verilog and gzip-compressed Liberty beside sky130A; its
Liberty is read compressed, and its header gives the same thresholds and units as sky130hd's with a
``slew_derate_from_library`` of 0.75.

ngspice cannot read the CDL as it is. Each transistor is an ``M`` line whose model is the device's
short name (``nfet_01v8``), while sky130A's combined models define every device only as a
subcircuit (``sky130_fd_pr__nfet_01v8``), so ngspice finds no model, and it stops on
``topography=normal`` as an undefined parameter. The deck set-up (``swbus/cdl.py``) therefore
converts the library once into ``build/cdl/sky130hdll/`` and every plain-view deck includes the
converted file. Each transistor becomes an instance ``X<name>`` of the device subcircuit with the
CDL's own ``m``, ``w``, ``l``, ``mult``, ``sa``, ``sb`` and ``sd`` in their order, and
``topography``, ``area`` and ``perim`` are dropped, which is what the sign-off's own schematic of a
kit cell holds (``build/signoff/sky130hdll/netlists/CELL.schematic.spice``). The stress distances
are kept because they matter: inv_1 at 100 ps and 10 fF fell in 64.3 ps with them and 61.0 ps
without, and rose in 108.0 ps against 121.8 ps. The models refuse one more device. sky130A's
``nfet_01v8`` has no bin narrower than 0.42 µm, and the CDL gives 92 nfets of 0.36 µm, one of them
dlrtp_1's ``MI19``, for which ngspice finds no valid model. The layout draws those devices as
``special_nfet_01v8``, the latch device whose bins reach 0.36 µm and which sky130_fd_sc_hd's own
SPICE uses there, so the kit description's ``cdl_narrow`` names that substitution and the
conversion makes it below 0.42 µm. The sign-off's conversion keeps ``nfet_01v8`` and stops on
dlrtp_1 with "could not find a valid modelname", so ``signoff/sky130hdll.toml`` gives that cell the
converted file as its ``schematic``. The sign-off converts the other five cells itself.

Magic extracts every hdll cell with sky130A's magicrc. The GDS labels ebufn_8's TE_B as text
rather than as a pin, so Magic names the net but makes no port of it; a schematic port that the
extraction carries only as a net name is taken as a port, and the netlist's second comment line
names it. The extracted dlrtp_1 holds ``special_nfet_01v8`` at MI19, as the converted schematic
does, and its devices match.

The OpenROAD flow has no sky130hdll platform, so each kit description names the platform whose
``setRC.tcl`` gives its layer RC (``rc_platform``), and sky130hdll takes sky130hd's, which has the
same metal stack (design review DR-33). The bus cases are sized by sky130hd's rule, on met1 with
N = 3, 4 and 5 and the sample driver also at η = 0.5 and 2, each driver's segment length keeping the
quiet far-end slew of every case within the header's ``default_max_transition`` of 1.5 ns. At sky130hd's
lengths (18, 150, 40 and 75 µm) ``swbus sta`` refused four plain cases (ebufn_1 at N = 4 and η = 2 at 1.904 ns, ebufn_8, einvp_2 and
einvn_4 at N = 5 at 1.602, 1.653 and 1.545 ns) and every extracted N = 4 case (1.548 to 1.664 ns).
The hdll segments are therefore 13, 130, 34 and 68 µm, with which every case of both views is
timed.

A new kit has no committed library whose pin capacitances size its drivers' load axes, so those
come from the kit's own capacitance runs of the driver and the receiver at the geometric middle of
the slew range, the larger of rise and fall as in the written ``capacitance``. The receiver's slew
axis is sized by timing the bus cases, which needs the latch and the receiver in the written
library, so a new kit's receiver is characterised twice: once on the kit's slew range, and again
once the library holds both.

Kit medians of the extracted view
---------------------------------

The extracted view is held to a median of 10% against the kits' own tables, the plain view to 25%.
Whole sign-off runs of ``signoff/KIT-extracted.toml`` and ``signoff/KIT.toml`` on the libraries
committed with the extracted view gave the medians below. The cell and load figures are the
medians of the signed error, own table against the kit's, over the delay and slew entries of the
sign-off's ``models/reference.CORNER.csv`` of the same runs.

.. list-table::
   :header-rows: 1

   * - kit
     - plain
     - extracted
     - extracted, by cell (plain)
   * - sky130hd
     - 10.20%
     - 9.11%
     - ebufn_1 +17.1% (+7.3%), ebufn_8 -8.7% (-18.9%), einvp_2 +5.9% (+2.9%), einvn_4 +4.7%
       (-0.4%), dlxtp_1 +6.7% (-19.0%), inv_1 +0.9% (-4.7%)
   * - sg13g2
     - 5.99%
     - 8.84%
     - ebufn_2 +11.4% (+4.8%), ebufn_4 +9.1% (+2.4%), ebufn_8 +7.1% (+1.2%), einvn_2 +4.3%
       (+4.4%), einvn_4 +5.4% (+4.8%), einvn_8 +4.2% (+3.1%), dlhq_1 +12.2% (-2.1%), inv_1
       -0.9% (-1.7%)

The error lies at light load. At the kit's first load index the extracted tables are 24.7%
(sky130hd) and 38.6% (sg13g2) slower than the kit's at the median, at the second 14.5% and 35.1%,
and from the fifth index on -2.2% and -0.2%. A cell's own wiring and diffusion capacitance adds to
its intrinsic delay, which dominates at light load, so every cell but sg13g2_einvn_2 is slower
against the kit in the extracted view than in the plain one. In sky130hd this brings the latch and ebufn_8, which the plain view has faster than
the kit, toward it and takes ebufn_1 away. In sg13g2, whose plain tables lie close to the kit's,
every cell moves away, and dlhq_1 most. The extraction is not suspect: Magic's sg13g2 Metal1
area capacitance is 35.0 aF/µm², against about 34 aF/µm² from the kit's dielectric stack, so the
kit's sg13g2 tables appear to have been made without layout parasitics.

The sign-off compares the kit's tables with the library at the library's own grid points that lie
inside the kit's index range, so a median weighs each region of a table by the density of the
refined grid there. A review probe that characterised the extracted netlists on the plain view's
grids, without refinement, found 10.13% for sg13g2 and 9.06% for sky130hd. The extracted view is
refined on its own netlists, which is the one change of method that it makes, and gave 8.84% and
9.11%. The probe's figures were not reproduced here, and no median at the kits' own index points
was computed. No cell is left out of either extracted library, so the medians over every
characterised cell and over the written library are the same (design review DR-44). Only the
hold_falling fall table of sg13g2_dlhq_1 is left out, which the median does not count.

Thresholds, units and input edge
--------------------------------

The header of each kit's Liberty for the corner is read with liberty-parser. Units, the input and
output thresholds, the slew thresholds and ``slew_derate_from_library`` are taken from it, and a
missing or garbled attribute stops the run with the attribute and the file named. The written
Liberty carries the same header values.

A delay runs from the input crossing ``input_threshold_pct_rise`` (or ``_fall``) of the supply to
the output crossing ``output_threshold_pct_rise`` (or ``_fall``). A slew is the time between the
slew thresholds divided by ``slew_derate_from_library``. The input edge follows the header's
``normalized_driver_waveform`` where there is one (sky130), interpolated in slew. Without one
(sg13g2) it is a straight ramp whose time between the slew thresholds is the index slew times the
derate. In both kits at their typical corners this is a full-swing ramp of 1/0.6 times the slew.

Decks
-----

Each measurement has one template in ``decks/``: ``arc.sp`` for a delay and slew table,
``launch.sp`` for a latch launched by its gate, ``disable.sp`` for a disable arc, ``constraint.sp``
for setup, hold and pulse width, and ``capacitance.sp`` for pin capacitance. A template holds the circuit once and a point block that
is repeated for every table point with ``alter`` and a new ``tran``, so the models load once a
run. Each run has its own folder under ``build/runs/`` with its deck, ``.spiceinit`` (one thread,
and the OSDI models for sg13g2) and log. ngspice runs in its default compatibility mode. The
sky130A PDK's own init selects HSPICE mode, in which the converted sky130hdll CDL's devices, which
carry the stress distances, evaluate differently, so the plain sky130hdll tables hold in the
default mode. Runs go to a pool of workers, one run folder a worker.

The options are ``method=gear reltol=1e-4 trtol=1``. The input edge starts at 100 ps. The stop
time and the largest step of each point are sized from probe runs at the corners of its table (the
smallest and largest slew, and for two-index tables the smallest and largest load) in a 100 ns
window. The point's expected delay plus transition is interpolated from the corners, the stop time
is the end of the input edge plus four times that and 100 ps, and the largest step is a hundredth
of it, within 0.1 ps and 50 ps.

A run is failed when ngspice exits non-zero, prints an error, a failed ``.measure``, an unknown
model, or stops before its last point. Every point prints the last time that it reached, and an
analysis that ngspice aborts is a failure unless that time is the stop time: ngspice sometimes
gives up on a sliver of a step after the stop, when every value has been taken. A measure that a
constraint search expects to miss (the data-to-Q delay of a latch that never passes the data on)
is the one failed ``.measure`` allowed, and counts as a failing separation. A failed run has no value. The
cell's record is not written, an older record is removed first, and ``swbus characterise`` exits
non-zero.

Arcs
----

The arcs follow from the function and the ``three_state`` expression.

==========================  ====================  ==================================  ==============================
arc                         timing_type           timing_sense (ebufn, einvn, einvp)  output before the edge
==========================  ====================  ==================================  ==============================
A to Z                      combinational         positive, negative, negative        driven to the other rail
TE_B or TE to Z, enabling   three_state_enable    negative, negative, positive        at the other rail, undriven
TE_B or TE to Z, disabling  three_state_disable   positive, positive, negative        driven, held at the threshold
==========================  ====================  ==================================  ==============================

For an enable arc the output is held at the other rail through a 1 mS conductance, from the
operating point until it is released between 30 ps and 60 ps, before the input edge starts. The
output has then sat at the rail as long as the cell has existed, as on a bus that another driver
holds. ``cell_rise`` of an enable arc is the change from Z to 1 and ``cell_fall`` from Z to 0.

The sign-off's enable decks start instead from an operating point in which the output floats (at
1.08 V for sg13g2_ebufn_8 with A=1) and hold it at the other rail for a few nanoseconds before the
edge. The node between the two series pull-up transistors of the sg13g2 drivers keeps part of that
charge through the edge, so with slow enable edges and light loads the sign-off's figure is faster
than the held one, by 16 ps for sg13g2_ebufn_8 at 2.16 ns and 18.6 fF. The items where this exceeds
the arc bound stand in ``signoff/pending`` with a ``tool:`` reason, and
``tests/test_enable_history.py`` holds the written tables there to the bound against a deck with
the output held at the rail from the operating point. A held start is the slower one, so the
written tables do not understate these delays.

Latches and receivers
---------------------

The launch latch (sky130_fd_sc_hd__dlxtp_1, sg13g2_dlhq_1, sky130_fd_sc_hdll__dlrtp_1) and the
receiver (the kits' inv_1) are characterised like the drivers, with the same axes, refinement and
limits for their delay and slew tables. The receiver has A to Y, both edges. The latch is written
with the kit's ``latch`` group (``enable``, ``data_in`` and, for dlrtp_1, ``clear``) and these arcs.
dlrtp_1's RESET_B is held high in every deck that does not move it.

=====================  ====================  ==============  ================================================
arc                    timing_type           timing_sense    deck
=====================  ====================  ==============  ================================================
GATE to Q              rising_edge           non_unate       the other value stored first, D moved, GATE rises
D to Q                 combinational         positive_unate  GATE held high, so the latch is transparent
RESET_B to Q           clear                 positive_unate  1 stored first, D moved low, RESET_B falls
D against GATE         setup_falling         (constraint)    rise_constraint and fall_constraint by D edge
D against GATE         hold_falling          (constraint)    rise_constraint and fall_constraint by D edge
GATE high              min_pulse_width       (constraint)    rise_constraint
RESET_B against GATE   recovery_falling      (constraint)    rise_constraint, D held high
RESET_B against GATE   removal_falling       (constraint)    rise_constraint, D held high
RESET_B low            min_pulse_width       (constraint)    fall_constraint, 1 stored first
=====================  ====================  ==============  ================================================

The clear arc has no ``when``, so its table must be that of the slowest side state in which
RESET_B falling clears Q: the gate high with D high, or the gate low after the latch stored 1, with
D at either level. Hand-written decks on the converted CDL at 100 ps put the stored states slower,
98.30 ps against 98.16 ps at 2 fF and 274.9 ps against 271.1 ps at 50 fF, with D low and D high
within 0.01 ps of each other, so the arc is run from a stored 1 with the gate low and D moved low,
and ``tests/test_latch_clear.py`` holds the written table to the slowest of the three states at a
third point of the grid. The release of RESET_B while the gate is high also moves Q (RESET_B rise to
Q rise), which neither the kit's Liberty nor the written one holds; the sign-off's liberty check
notes it.

A latch with its gate low has no defined state at the operating point: sky130_fd_sc_hd__dlxtp_1
solves to Q = 1.8 V with D at either level, and sg13g2_dlhq_1 to either rail or a metastable level.
Every deck that launches Q therefore stores the other value first, with a gate pulse from 100 ps to
600 ps while D is at the other level, moves D at 1 ns while the gate is low, and starts the
measured gate edge at 1.5 ns. Q is held at the stored level through a 1 mS conductance until
250 ps before the edge, so that a heavy load has settled. A run whose Q is not within 10% of the
stored rail at the start of the edge fails.

Latch constraints
-----------------

A setup time is the smallest separation between D and GATE falling, both at their input
thresholds, at which Q still takes the new value, ending within 10% of its rail, with its D-to-Q
delay no more than 10% longer than with D far ahead of the gate (the settled delay, simulated once
for each D slew with D 2 ns plus twice its slew ahead, because it does not depend on the gate
slew then). A hold time is the smallest separation between GATE falling and D moving after it at
which Q keeps the stored value, never leaving 10% of its rail. A pulse width is the shortest high pulse of GATE, between its threshold crossings, that
stores D, for both values of D; where the pulse is narrower than its edges, the gate rises and
falls along the lower of the two ramps. Setup and hold are indexed by the D slew
(``constrained_pin_transition``) and the GATE slew (``related_pin_transition``), the pulse width by
the GATE slew. Q carries the first load index of the kit's tables.

A separation at which Q ends at the wrong value, or has not settled 2 ns after the last edge, is a
failing separation, never a value. Each point is found by a search over the separation: a bracket
of one failing and one passing separation is cut into four parts a step while it is wider than
16 ps, and halved after that, until it is 1 ps wide. Setup and hold then take the separation at which
a straight line through the margins of the bracket's two ends crosses zero, plus a guard of 0.2 ps,
never beyond the end that passed. The margin of a setup run is its D-to-Q delay over 1.1 times the
settled one, less one, and that of a hold run its deepest excursion over a tenth of the swing, less
one, and both change smoothly with the separation near the limit. A pulse width either stores D or
not, so it takes the end that passed. The largest time step of a constraint run is 1.9 ps, because
the limit moved by 0.4 ps between 5 ps and 2 ps and not at all below (sky130_fd_sc_hd__dlxtp_1, a
probe of its four tables and pulse width at two points each, not committed). A step runs
the open points of every table of the latch together, split among the workers in ngspice
processes of at least 48 rows, because a process loads the device models (about 10 s on sky130)
and a transient costs a fraction of a second. A point's values do not depend on the other points
of its process, so the split cannot move a value. The 2,920 transients of a sg13g2_dlhq_1
refinement, run again in reverse order within each of their 97 processes, gave the same five
measures to every printed digit, and so did 150 points of each latch run one to a process against
the same points run together. ngspice can give up on a time step at a breakpoint that falls on a
whole number of largest steps (a sg13g2 pulse-width point ending at 6.054 ns with a 2 ps step ran
through at 1.9 ps, a failure that 108 points run near it for this release did not repeat), so a
point that fails in a shared run is run once more alone with a largest
step of 1.7 ps, and fails the search if it fails again. A bracket that holds no change doubles
until it does, and an outcome that does not grow with separation stops the search.

The corners of each table are searched first, from a bracket of 100 ps about zero. The middle point
of each edge follows from a bracket of 4 ps about a straight line through its corners, in the
square roots of the slews, because setup and hold move with about the square root of each slew. The
other edge points follow from a bracket of 1 ps about a parabola through the three settled points
of their edge, and the inside points from 1 ps about a Coons patch of the edges. A bracket that
holds no change widens, so a narrow bracket costs more only where its seed is far off. The seed
figures of this section come from two sg13g2_dlhq_1 refinements run again with every search's seed
and value logged (the search as it was, which wrote the first release's grid again to the digit,
and the search as it is, which wrote the committed grid). Edge seeds from a line through the
corners lay 9 ps from their value at the median and cost 7.0 transients a point from 4 ps; from the
parabola they lay 2 ps off and cost 4.5 from 1 ps. Inside seeds lay 0.6 ps off at the median and
cost 3.9 transients from 1 ps against 5.4 from 4 ps. A value depends on the path of its search by
up to the 1 ps precision, because the seed places the brackets. The sky130_fd_sc_hd__dlxtp_1
hold_falling fall point at D 0.01 ns and GATE 0.01 ns settles at -29.688 ps from the corner bracket
and at -29.578 ps from 1 ps about -29.078 ps. Without ``--refine`` every point is therefore
confirmed from the committed table's value: the value stands when it passes and the separation 1 ps
shorter fails, and is searched afresh from there otherwise.

A constraint table starts on 7 points an axis over the kit's constraint index range, spaced evenly
in the fourth root of the slew: the error of a straight line through a square-root curve grows as
the spacing squared over the slew to the 1.5, so that spacing gives every interval about the same
error. Refinement checks every table cell a third of the way along both axes (a third and two
thirds of each interval for the pulse width) with two runs, at three quarters of the arc bound
either side of the interpolated value. A cell passes when the lower fails and the upper passes.
A cell that misses votes for its interval of every axis whose own error at the check point,
from a parabola through the three grid points nearest that interval, is more than half the
check's tolerance, or else for the axis along which the table bends more around it. The
intervals with the most votes are split first, as far as the limit allows, and a split point is
searched from 1 ps about a parabola along the axis that it splits (those seeds lay within 1 ps of
their value at the median and 3 ps at most, and cost 3.6 transients a point against 5.3 from
4 ps). An interval shorter than a tenth of its first slew is not split again, so that a kink in a
table is not followed without end. Check points that still miss at the end are searched in full,
to 0.25 ps rather than 1 ps, because their error is measured against a bound whose floor is
2 ps, and a table whose worst error there exceeds the bound is a miss. Its grid file names every
such point with the reason its cell was not split (the limit, a full axis or the shortest
interval). Checks are held to three quarters of the bound and not to half, as the delay tables
are, because the latch's own limit of 3,000 transients for its constraint tables, with the
settled delays and the checks, cannot pay for half everywhere. A step that would take the
refinement past the limit fails it, so the limit is never overrun. The grid file gives the
transients of each table, and the cell's record the transients of every table by round and
stage. The constraints bench holds the tables to the full bound at points that no search saw.

Each axis's own error matters because setup and hold are close to a sum of a function of each
slew, whose bilinear error is the sum of each axis's own. On the falling-data tables of
sg13g2_dlhq_1 the two have opposite signs (the table is concave along the D slew and convex
along the GATE slew), so a check point can pass while each axis alone is far off, and miss once
the other axis is split. The miss gathers along the line where the value crosses zero, which runs
diagonally across the table and where the bound is its 2 ps floor. With a vote for the more bent
axis alone, the sg13g2_dlhq_1 setup_falling fall table missed by 1.125 of the bound at D 0.358 ns
and GATE 0.578 ns after 2,920 transients. Two refinements of the latch in a copy of the package
with the cheaper seeds above and the old vote, not committed, showed why the seeds alone do not
serve: at 3,000 transients they left enough for that table (0.81) but not for hold_falling fall
(1.125), and at a limit of 5,000 the setup_falling fall table filled both axes to 16 points and
still missed by 1.125, at D 0.787 ns and GATE 1.077 ns in a GATE interval that it never split.
With the vote for each axis's own error every table of the latch passes within 2,870 of its
3,000 transients (the refinement that wrote the committed grid).

.. list-table:: Constraint transients of a sg13g2_dlhq_1 refinement by stage, with the old search
   (run again, it wrote the first release's grid to the digit) and with the search that wrote the
   committed grid
   :header-rows: 1

   * - stage
     - before
     - now
   * - corners, edges and inside
     - 1,446
     - 1,138
   * - settled setup delays
     - 32
     - 35
   * - checks
     - 714
     - 966
   * - split points
     - 670
     - 710
   * - misses measured to 0.25 ps
     - 58
     - 21
   * - all
     - 2,920
     - 2,870

A latch with an active-low clear pin (dlrtp_1's RESET_B) has three more tables, each run with D
held high so that the clear pin alone decides Q. Recovery is the smallest separation between
RESET_B rising and GATE falling at which Q still takes D, by the setup criterion with RESET_B's edge
in place of D's and a settled delay taken with RESET_B 2 ns plus twice its slew ahead. Removal is
the smallest separation between GATE falling and RESET_B rising after it at which Q stays at 0, by
the hold criterion. The reset's pulse width is the shortest low pulse of RESET_B, between its
threshold crossings and along the higher of its two ramps, that leaves Q at 0 after the latch
stored 1 with a gate pulse. Recovery and removal are indexed like setup and hold by the RESET_B
slew and the GATE slew, the pulse width by the RESET_B slew. A run holds rows that move D or rows
that move RESET_B, never both, because the deck moves two inputs. Recovery and removal are
refined within a transient limit of their own, 1,500 a latch, and setup, hold and both pulse
widths within the 3,000 (design review DR-34). The sky130hdll refinement of the plain view spent
2,240 and 921 of them, that of the extracted view 2,043 and 986; together they would have passed
the single limit of 3,000 in both views.

The constraints bench (``swbus.constraint_bench``) runs in ``signoff run`` on the written library
with the sign-off's models and netlist. It searches the centre of every diagonal cell of each
setup and hold table and of the three cells that reach the last interval of either axis, and the
middle of every pulse width interval, from 4 ps about the written value, to 0.25 ps, and prints
the worst ratio of error to the arc bound of each table and ``worst_ratio`` over all of them.

Load index
----------

The load index is the capacitor placed on the output in the deck, because the sign-off simulates a
table entry with exactly that capacitor. The kits' own three-state tables include the Z pin's
capacitance in the index (sky130_fd_sc_hd__ebufn_1 starts at 2.7599 fF, which is 0.5 fF plus the
pin's 2.26 fF), so at light loads the kit's value lies below ours by about the driver's slope
times that capacitance. OpenSTA adds the driving pin's Liberty capacitance to the net load, so a
three-state driver is looked up at a load larger by its own Z capacitance, which the table's deck
already holds. That share is OpenSTA's and is reported for each driver stage in
``reports/paths.md``.

Pin capacitance
---------------

Pin capacitance is the charge delivered by the pin's ramp source, integrated from the start of the
ramp, at the geometric middle of the kit's slew range. Each input is ramped up and down with every
state of the other input, and the largest charge over the whole swing (to 1 ns after the ramp's
end) of each direction is written as ``rise_capacitance`` and ``fall_capacitance``.
``capacitance`` is the larger of the two directions.

The Z pin is ramped by a source with the driver disabled, once with the data input low and once
with it high. Its capacitance for each edge is the charge up to the time the ramp crosses the
header's output delay threshold of that edge (``output_threshold_pct_rise`` or ``_fall``), over
the voltage swung to it, and the written value is the mean of the two data levels. A disabled
driver on a shared bus loads the net only with the charge that it takes before the bus crosses the
receiver's threshold, and that charge depends strongly on the data level. In einvn and einvp the
transistors next to Z are gated by A, so with A low a rising Z reaches its threshold before the
node behind the output transistor takes its charge, and with A high it is the other way round.
ebufn behaves alike with the levels exchanged. The values of the sky130hdll extracted view, in fF,
from the rows of each cell's Z capacitance run, are:

.. list-table::
   :header-rows: 1

   * - cell
     - Z edge
     - A low
     - A high
     - written (mean)
     - whole swing, larger level
   * - sky130_fd_sc_hdll__ebufn_1
     - rise / fall
     - 3.21 / 1.95
     - 1.94 / 3.99
     - 2.58 / 2.97
     - 3.53 / 3.29
   * - sky130_fd_sc_hdll__ebufn_8
     - rise / fall
     - 20.40 / 8.64
     - 8.73 / 23.80
     - 14.56 / 16.22
     - 20.13 / 18.47
   * - sky130_fd_sc_hdll__einvp_2
     - rise / fall
     - 1.95 / 6.05
     - 5.36 / 2.01
     - 3.66 / 4.03
     - 5.18 / 4.66
   * - sky130_fd_sc_hdll__einvn_4
     - rise / fall
     - 3.79 / 11.63
     - 10.25 / 3.92
     - 7.02 / 7.77
     - 9.74 / 8.84

The whole-swing charge of the larger level, which the libraries held before, put OpenSTA +10.28%
above the playback on the sky130hdll einvp_2 bus at N = 3 (34 µm, extracted, quiet, bus rising),
past the 10% bound. Over the compared cases of every kit at N = 3 and 4, OpenSTA on library copies
with each candidate gave these worst path errors (extracted view, quiet, against the playback of
the bus as the cases build it, with the far drivers' data inputs low, and against a probe playback
with them high, not committed):

.. list-table::
   :header-rows: 1

   * - Z capacitance
     - far drivers' A low
     - far drivers' A high
   * - whole swing, larger level
     - +10.28%
     - +10.67%
   * - to the threshold, larger level
     - +10.75%
     - +9.10%
   * - to the threshold, A low alone
     - +4.49%
     - +9.10%
   * - to the 80% point, A low alone
     - +5.62%
     - +7.49%
   * - to the threshold, mean of both levels (written)
     - +6.42%
     - +5.97%

The mean is chosen because it is a property of the cell and not of the level at which a bus
happens to hold its idle drivers, and it keeps both levels furthest from the bound. OpenSTA also
adds the enabled driver's own Z capacitance to its net (see the load index), which the tables
already hold in their deck, so a value taken at the level that loads most would count that error
in full. The Z capacitance is not compared by the sign-off, whose arcs check compares the input
pins alone, so the definition is the project's. ``tests/test_z_capacitance.py`` compares the
written value of sg13g2_ebufn_2 with the source current of both levels and both edges integrated
from a waveform that ngspice writes out. A quasi-static figure cannot stand in: in a probe that is
not committed, the small-signal capacitance of sg13g2_ebufn_2 integrated to the threshold gave
4.20 fF with A high where the ramp gives 2.62 fF, because the node behind the output transistor
floats during the edge.

One number cannot carry both the charge to the threshold and the charge between the slew
thresholds, which is larger for such a load, so OpenSTA's slew at the far end of a bus is faster
than the playback's and its receiver stage slightly fast. Over every compared case of both views
the largest excess of OpenSTA's driver stage over the playback fell from +103.1 ps to +62.3 ps
(sky130hdll extracted) with the mean, while the receiver stage's largest shortfall went from
-20.4 ps to -23.0 ps there and from -15.5 ps to -17.3 ps on sky130hd extracted.
``reports/paths.md`` gives each stage against the playback.

The Z pin capacitance of sky130_fd_sc_hd__ebufn_1 in the extracted view is compared with a sum
of the netlist's own capacitors (``tests/test_extracted_capacitance.py``). The netlist's capacitors on Z add up to 0.753 fF, of
which 0.702 fF go to nodes that stay at one level while Z is ramped with the driver off (the
supplies, the wells, A, TE_B and the gates of the output pair). The capacitance bench on the
extracted netlist gives 2.592 fF rising and 2.956 fF falling, and on the same netlist with its
capacitors removed 1.847 fF and 2.233 fF. The capacitors therefore add 0.745 fF and 0.724 fF,
between the 0.702 fF to held nodes and the whole 0.753 fF, since the capacitor to the node between
the two pull-up transistors sees part of Z's swing through the output transistor. The plain view
gives 1.125 fF and 1.349 fF. The rest of the difference is the junction capacitance of the
two drains on Z, whose areas and perimeters the extraction gives (0.315 µm² and 2.63 µm on the
p side, 0.286 µm² and 2.18 µm on the n side) and the kit's schematic lacks. The written extracted
library holds 2.95614 fF as ``capacitance``, the larger edge.

Table grid
----------

Each arc and output edge has its own axes. A table starts on 7 points an axis, spaced evenly on a
logarithmic scale over the kit index's range for that cell. The grid is then refined against the
arc bound of the specification (5% or 2 ps, whichever is larger). Interpolation is checked at
validation points that are never a cell centre, because the sign-off tests between points at cell
centres and those must stay unseen by the search:

* the midpoint of every slew interval on every load grid line,
* the midpoint of every load interval on every slew grid line,
* one point inside every grid cell, a third of the way along each axis.

Edge midpoints are always simulated, so an error along one axis cannot cancel an opposite error
along the other. Where bilinear interpolation of delay or slew misses an edge midpoint by more than
half the bound, that interval's midpoint joins its axis. Where an inner point misses while its four
edges pass, the midpoint of the axis whose edge midpoints around that cell miss more joins that
axis. Refinement stops when every validation point passes, when an axis holds 16 points, or when
the next pass would take the cell beyond 2,000 transients, counted with the probes and the pin
capacitance; a cell whose axis a bus case carries past the kit's end has 20 points and 3,000
transients (see the section on table axes that reach the bus). Disable tables have a limit of their own, 400 transients a cell, so that their scans
never stop the two-index tables short. A table whose worst validation point
still misses by more than the full bound is a miss, and its cell is left out of the written
Liberty and listed in ``signoff/pending`` with its measured error.

The refined axes are written to ``grids/KIT/CORNER/CELL.toml`` by ``swbus characterise --refine``.
They are generated files, committed with their generator, and hold the transients, the CPU time,
and the worst validation ratio of each table. Without ``--refine`` the committed axes are
simulated again without the search, which is what CI does.

Disable arcs
------------

Neither kit's Liberty header states a disable criterion. The project's criterion is a kit setting,
``disable_current_pct`` in the kit description, which is 20 for both kits. The output is held by an
ideal source at the output threshold voltage, and the cell counts as disabled when the current that
the source takes from the output has fallen for the last time to that share of its value before the
edge. The transition of a disable arc is the time between the last crossings of the slew
thresholds by that current, as shares of its value before the edge, divided by
``slew_derate_from_library``. OpenSTA wants a transition on every arc, and the sign-off refuses a
zero one. A header attribute ``swbus_disable_current_pct`` overrides the setting, and a value outside
0 to 100 or one that is not a number stops the run. A run in which the output stage carries less
than 1 uA before the edge is a failed run. The criterion does not depend on the load, so disable
tables are indexed by input slew alone.

The share is 20% and not 10% because at 10% the crossing falls, for some cells and slews, on the
tail of charge that the node between the two series pull-up transistors gives to the output after
the enable transistor has turned off. There the delay jumps with input slew, by 6.1 ps between
input slews of 55.03 ps and 55.30 ps (sky130_fd_sc_hd__ebufn_1, 1 to Z), by 3.7 ps within 0.06 ps
(sky130_fd_sc_hd__einvn_4) and by 3.1 ps within 0.18 ps (sg13g2_einvn_8), and no table of 16
points holds it to 2 ps. These figures come from ``swbus characterise --refine`` at 10%. At 20%
every disable table of both kits refines within the limits.

``cell_rise`` of a ``three_state_disable`` arc is the change from 0 to Z and ``cell_fall`` from 1
to Z. The sense is positive for TE_B (ebufn, einvn) and negative for TE (einvp).

Jumps in a disable table
------------------------

The end of the input edge changes the slope of the node between the series output transistors at
once, and the charge model of the output transistor turns that into a step of the output current.
For sg13g2_einvn_2 turning off from 1 the current steps up by about 1% of its value before the
edge when a 24.4 ps ramp ends. If the ramp ends just as the current falls through 20%, the current
crosses the level once more, and the last crossing moves later by the step over the slope of the
current there. Every disable table has one input slew at which the end of the edge meets the
crossing, and the size of the jump there depends on the cell. ``tests/test_disable_jump.py`` runs
the sg13g2_einvn_2 waveforms either side of it.

No level crossing of a current with such a step is continuous in slew, so the grid holds the jump
instead. A disable table starts on 7 points spaced evenly on a logarithmic scale over the kit's
slew range and is scanned at the ninths of every interval. In an interval whose scan misses by more
than half the arc bound, the two neighbouring samples with the largest change are bisected, one
ngspice run a table and step, until the change falls to a quarter of the bound (the table is
smooth there and the interval is split at its midpoint as usual) or the bracket is narrower than
0.01 ps of slew with the change still larger (a jump). A jump gets two grid points 0.5 ps of slew
either side of it, so it sits in the middle of its interval. Just before a jump the delay climbs
steeply, and the exact slew of the jump moves by a fraction of a picosecond with the time steps of
a run, so interpolation inside that interval can be off by more than half the jump. In the disable
bench of ``signoff run`` on the committed sg13g2 library this gave the largest ratio of all,
0.70 of the bound, for sg13g2_einvn_8 at 22.38 ps. The grid file lists each jump held with its size, and its interval is not
searched again. A jump larger than twice the bound cannot be held this way, and its table ends as
a miss.

Disable bench
-------------

The sign-off does not simulate ``three_state_disable`` arcs, so the project checks them itself.
``swbus.disable_bench`` runs inside ``signoff run`` as one ``[[bench]]`` named ``disable`` over
every three-state cell that the written library holds. It includes the sign-off's
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` in the disable deck, simulates each disable arc at the
quarters of every slew interval of the written table, which the search at ninths never used, and
interpolates the written delay and transition tables there. Its runs end ten times the expected delay
plus transition and 200 ps after the input edge, well past the characterisation window, so that a
late crossing would show. It prints each cell's largest ratio of
error to the arc bound under the cell's name and the largest of all as ``worst_ratio``, which the
locked ``disable`` row holds to at most 1. A failed run, a missing table or a missing sign-off
variable makes the bench exit non-zero.

Bench records
-------------

The disable and constraints benches simulate the ``ci_sample`` cells afresh and read every other
cell from a committed bench record, ``benches/KIT/VIEW/CORNER/BENCH/CELL.json``, which holds the
measured values of each run and a hash of everything that the runs follow from: the sign-off's model
header (with the project root and ``PDK_ROOT`` replaced), the cell's subcircuit in
``$SIGNOFF_NETLIST``, the deck template, and the bench's own inputs: for the disable bench its
rendered decks, with the sign-off's header and netlist paths taken out, and for the constraints
bench, whose search renders its decks as it goes, the points and their seeds from the written
tables and the written library's thresholds and input edge. The comparison with the written tables is made
afresh on every run. A record that is missing, garbled, of another cell or written for other inputs
fails the bench with the cell named, so a changed model, netlist, deck or table is never judged on
an old simulation. With ``SWBUS_BENCH_RECORDS=write`` the bench simulates every cell and writes its
records (``SWBUS_BENCH_RECORDS=write signoff sim signoff/CONFIG.toml BENCH``); every simulated cell's
record is also written under the bench's run folder (``tests/test_bench_records.py``). The
records were written from ``signoff sim`` runs of both benches in every configuration, and
``signoff run --only spec`` then gave the figures of those runs from them (sky130hd disable 0.4695
and constraints 0.75, sg13g2-extracted 0.4718 and 0.625), with the sample driver simulated afresh.

Liberty
-------

``swbus liberty KIT`` writes one library file a cell under ``build/lib/KIT/CORNER/cells/`` and the
merged ``build/lib/KIT/swbus_KIT_CORNER.lib``. Each file carries the kit header's units,
thresholds, derate and operating conditions, the supplies as ``voltage_map`` and ``pg_pin``, and
a first comment line that marks it as generated. Every table carries its own indices. A three-state
output has ``three_state``, its driver-off capacitance, ``max_capacitance`` at the end of its load
axes, and its timing groups with ``timing_sense`` and ``timing_type``. Inputs have
``max_transition`` at the end of their slew axes. ``make lib`` copies ``build/lib`` into ``lib/``.

Bus cases
---------

A bus case is a kit, a three-state driver, a segment count N (3, 4 or 5), a segment length, a
layer and a coupling ratio η. It is data: the kit descriptions list their cases as ``[[case]]``
tables, and ``swbus bus CASE.toml`` builds a case file of the same keys (``kit``, ``driver``,
``segments``, ``segment_um``, ``layer``, ``eta``). Every written driver has a case at N = 3, 4 and
5 with η = 1, and the ``ci_sample`` driver one more at N = 4 with η = 0.5 and 2.

The bus follows the lumped coupled segment of the paper on skew-dependent delay in multi-segment
bit-lines and the staggered latch bus (Section III, Fig. 3), distributed over the segments. Five
lines lie side by side: the victim in the middle, an aggressor on each side and a grounded line
outside each aggressor. Each line has N π sections. The resistance and the ground capacitance CT
of a segment come from the layer RC of the kit's OpenROAD flow platform (``setRC.tcl``, in the
units of the kit's Liberty per micron: met1 for sky130hd, Metal2 for sg13g2), and each segment
couples to the same segment of each neighbour through Cc = ηCT, half at each end. The grounded
lines are ground, so an aggressor's outer coupling is capacitance to ground.

Each signal line is a path of its own: the launch latch, the driver enabled, two more drivers of
the same cell disabled at the far end, and the receiver, whose output drives a port with 5 fF. The
far-end pins hang on the last node through 0.1 Ω stubs, because SPEF names each pin as a node of
its own. ``swbus bus`` writes ``path.v``, ``path.sdc`` and ``bus.spef`` (IEEE 1481, ``*C_UNIT 1 FF``,
``*R_UNIT 1 OHM``) under ``build/bus/KIT/CASE/``. The SDC puts a clock on each latch's GATE port
with a 100 ps transition, the slew of the playback ramp, an output delay on each receiver port,
case analysis on the enable ports, and ``set_disable_timing`` from the enable pin to the output of
every driver instance, for the reason given under timed paths below. The enable pin is the one
that the cell's ``three_state`` expression names (TE_B for ebufn and einvn, TE for einvp). The
SPEF is the one source of the bus RC.

A segment length is chosen for each driver so that the quiet far-end slew of every case of that
driver stays within the kit header's ``default_max_transition`` (1.5 ns for sky130hd, 2.5074 ns
for sg13g2), so strong drivers take long segments and weak drivers short ones. The lengths in the
kit descriptions came from OpenSTA at coupling factor 1, first on a trial library, then shortened
for the two ``ci_sample`` drivers (sky130 ebufn_1 from 20 to 18 µm, sg13g2_ebufn_2 from 165 to
155 µm) when their η = 2 case at N = 4 came out at 1.599 ns and 2.530 ns on the refined library.
``swbus sta`` fails a case whose quiet far-end slew passes the limit, with the case and edge named.

A case whose latch, driver or receiver is missing from the written library is left out and named
with that cell's rows of ``signoff/pending``, never by a link error.

Table axes that reach the bus
-----------------------------

OpenSTA extrapolates a table silently, so the tables must reach the cases. The load axis of every
driver table runs to 1.2 times the largest load that a case puts on it at coupling factor 4: the
wire, four times the coupling to both aggressors, the Z pins of the three drivers and the
receiver's input, with the pin capacitances of the committed library. The receiver's slew axis
runs to 1.2 times the largest slew that OpenSTA gives its input over the cases at factor 4, with
the drivers just refined. Factor 4 and not 2, because the effective coupling factor of the
opposite-switching sweeps reaches about 3 (design review DR-19). ``max_capacitance`` and
``max_transition`` are written at the axis ends.

A cell with an axis carried past the kit's own end may hold 20 points on each axis of its tables
instead of 16, and 3,000 transients instead of 2,000 (``EXTENDED_POINTS`` and
``EXTENDED_TRANSIENTS`` in ``swbus/grid.py``); this applies to every driver and to the receiver.
The receiver showed the need: sky130_fd_sc_hd__inv_1's slew axis runs to 6.07 ns, four times the
kit's 1.5 ns, and its falling table missed by 1.13 of the bound with 16 points an axis, between
2.09 and 3.08 ns of input slew, where the output delay at a few femtofarads passes through zero
and the bound is the 2 ps floor. With 20 points an axis and 2,000 transients it still missed by
1.13, stopped by the transient limit (``swbus characterise sky130hd --refine --cells receiver``
of this release, run three times, once a limit).

Timed paths in OpenSTA
----------------------

``swbus sta`` runs ``sta/path.tcl`` on each case at coupling factors 1 (quiet) and 2 (opposite
switching). A session reads the written library, the netlist, the SPEF and the SDC, reports the
victim's path from its latch's GATE to its receiver output once for a rising and once for a
falling output, and writes an SDF. A second session reads that SDF in place of the SPEF and must
give the same arrivals to within 5 fs. Any warning or error of either session fails the case.
Every cell stage of a reported path is held to the axes of the table that timed it, input slew and
load, and one outside them fails the case with the stage named.

OpenSTA 3.1.0 on this machine reads a SPEF alike at ``-coupling_reduction_factor`` 0.5, 1, 2 and
4, and drops the coupling at 0 (design review DR-23). Each session therefore reads a copy of the
case's SPEF whose coupling capacitors are multiplied by its factor, which OpenSTA grounds once.

The quiet bus delay of a case is the time from the victim driver's input crossing its threshold to
the receiver's input crossing its threshold, quiet (design review DR-21). OpenSTA gives it as the
driver stage plus the wire stage at factor 1.

Every driver's enable is held by case analysis, so its ``three_state_enable`` and
``three_state_disable`` arcs never switch, yet OpenSTA 3.1.0 still computes a load delay for
each of them. Their input transitions are tiny (1 to 17 ps on the sg13g2 buses), which sends the
``dmp_ceff_elmore`` calculator to its Elmore fallback, and OpenSTA keeps the largest load delay of
any arc on each driver-to-load edge, so the Elmore delay of the net replaced the data arc's own
(design review DR-25). On the 250 µm Metal2 buses of sg13g2_ebufn_8 and sg13g2_einvn_8 that put
the path +10.5% to +15.9% above the playback, and the first release left both drivers out. The
SDC therefore disables the enable-to-output arcs of every driver, which restates what the case
analysis already says. ``tests/test_constant_arcs.py`` works out the Elmore sum of the sg13g2_ebufn_8
case at N = 4 from its SPEF (0.736332 ns to the receiver input for a falling bus, with the written pin capacitances), finds OpenSTA's
wire stage equal to it to six digits without the line and more than 10% below it with the line, and
times an einvp_2 case, whose enable is active high.

OpenSTA adds the driving pin's own capacitance to the net load, so a three-state driver is timed
with its Z pin capacitance added to a load index that, as the sign-off simulates it, already
stands for the capacitor outside the cell. ``reports/paths.md`` gives for each driver stage the
share of its delay that this makes, taken from the driver's table at the stage's input slew and
total load with and without the Z capacitance. OpenSTA looks the table up at an effective
capacitance below the total, so the share is an estimate.

Transistor-level playback
-------------------------

``swbus playback`` writes one deck a case, kind and victim edge from the case's ``path.v`` and
``bus.spef`` and nothing else: every instance as its cell's transistor subcircuit in the target's
view, every resistor and capacitor of the SPEF, the supplies of the kit corner and the SDC's port
load. A timed run plays back exactly the circuit that OpenSTA times (design review DR-1): the
victim line alone, its neighbours removed and every coupling capacitor grounded, once for the quiet
kind (against OpenSTA at factor 1) and at twice its value for opposite switching (against factor 2).

The latch is launched as in characterisation (design review DR-17): a gate pulse from 100 ps to
600 ps stores the other value, D moves at 1 ns while the gate is low, and the gate rises with the
kit header's input edge at the SDC's clock transition (100 ps) once the bus has settled. A run
fails when Q is not within 10% of the other rail just before that edge, or the receiver output is
not within 10% of its starting rail. Both victim edges are played back for every case and kind
(design review DR-10).

The path delay runs from the victim gate crossing the input threshold to the receiver output
crossing the output threshold, and it is the last crossing in the output's final direction, after
every aggressor has settled (design review DR-12). A run whose first and last crossings differ by
more than 1 ps is marked as more than one crossing in the report. A run whose output never
crosses fails. The playback also measures the quiet bus delay, from the driver input to the
receiver input at half the supply (design review DR-21), and the crossings that end each stage of
the path: the gate at its input threshold, Q (the driver input), the driver output and the
receiver input at half the supply, each but the gate at its last crossing. The latch, driver, wire
and receiver stages are the differences of these times and add up to the path delay.
``reports/paths.md`` gives each stage beside OpenSTA's for every case, kind and edge, because a
path that is right in total can carry a driver error and a wire error of opposite sign. OpenSTA's
latch stage includes the net from Q to the driver input and its receiver stage the output port,
both of which it times at zero, so that its stages end at the same nodes. The largest time step is a fiftieth of
the quiet bus delay: OpenSTA's for the quiet runs, the quiet playback's for the others, and
``tests/test_playback.py`` repeats the sky130 ebufn_1 case at N = 3 at half that step, both edges,
within 0.5% (design review DR-3).

Each run is kept under ``build/playback/KIT/CASE/KIND-EDGE-HASH``, where the hash covers the deck
and every file that it reads: the model files with everything that they include (a ``.lib``
line follows its named section only), the netlist file of each cell that the deck instantiates
(one ``.include`` a file) and the OSDI files. A rerun takes a result from there, and a changed
model file, netlist or SPEF gives a new folder, which is simulated.

Playback records
----------------

``swbus playback`` writes one record a case, ``playback/KIT/VIEW/CORNER/CASE.json``, which is
committed like a Liberty. For each kind and edge the record holds the path delay, its first
crossing, the number of crossings, the four stage delays, the quiet bus delay and the SHA-256 of
the deck. It also holds the path and hash of every model file, cell netlist and OSDI file that the
decks read. Times are written to the 7 significant digits that ngspice prints its measures with,
and keys are sorted, so the same playback always writes the same bytes. Kit files are named as
``$PDK_ROOT/...`` and files of the project relative to its root. The deck is hashed with the
project root and ``PDK_ROOT`` replaced by placeholders, so a record written in one clone holds in
another. ``make`` writes the record of every case, and ``swbus playback KIT --ci`` those of the
cases that the paths bench compares.

``swbus playback KIT --check`` plays the ``ci_sample`` driver's compared cases back afresh, past
the cache, and holds each run to its record. The deck hash and the file hashes must be equal, and
so must every delay, crossing and crossing count at the record's precision. A difference fails
the command with the case, kind and edge named, and no record is written. CI runs it in ``make
sample``, as ``[[rebuilt]]`` holds the sample cells to the committed Liberty.

Paths bench
-----------

The sign-off does not time paths, so each configuration runs the paths bench
(``swbus.paths_bench``, a ``[[bench]]`` named ``paths``). It times the compared cases with OpenSTA
(``sta/path.tcl``) on the Liberty named on its command line, and compares each kind and edge with
the committed record of the case. It reads nothing from ``build/playback``.

Before a case is timed its record is checked, and the bench fails with the case named when the
record is missing, lacks a field or holds a field of the wrong kind, when a model, netlist or OSDI
file differs in path or hash from the record's, or when the deck that ``swbus playback`` would run
now has another hash than the record's. That deck is built exactly as the playback builds it, from
the case's ``path.v``, ``bus.spef`` and ``sta.json``, with the step of the opposite kind taken from
the record's quiet bus delay. A changed SPEF, netlist or model is therefore never compared with an
old result. The bench also fails when a record's model file is one that ``$SIGNOFF_HEADER`` does
not name or whose hash has changed, when the record ran at another temperature, or when a cell's
subcircuit differs from the one in ``$SIGNOFF_NETLIST`` (design review DR-20). A ``.lib`` section
wrapper that the sign-off's header has already resolved into its included files need not be named
itself, but every file that it includes must. The bench prints each case, kind and edge,
``worst_error_pct`` over all of them, and one figure a case and kind, the worse of its two edges,
which a ``[[spec]]`` row holds to 10%.

In both views the bench compares the cases at N = 3 and 4 and η = 1 of every written driver,
quiet and opposite, both edges, and in the plain view the ``ci_sample`` driver at N = 5 as well
(design review DR-11). The short bus is kept in the comparison because its driver stage is most of
the path, so an error of the driver's tables or of its Z pin capacitance is least diluted by the
wire there. CI plays back the ``ci_sample`` driver's compared cases afresh with ``--check`` and takes
every other compared case from its record alone.

A driver whose paths miss 10% is left out of the written library, named with its measured error
under ``path_misses`` in its kit description and in ``signoff/pending``, and its cases are left
out by name. No driver is left out in this release. The first release left out sg13g2_ebufn_8 and
sg13g2_einvn_8, +13.3% to +15.9% above the playback, until the held enable arcs were disabled in
the SDC (design review DR-25). With that line and the Z pin capacitance taken to the delay
threshold (design review DR-55), every plain case of ``make`` lies between -0.7% and +4.9% of its
playback on sky130hd, between -3.5% and +2.6% on sg13g2 and between -0.5% and +5.1% on
sky130hdll (``reports/paths.md``, regenerated on the libraries of that repair). The stages still differ
more than the paths do: on the sg13g2 buses OpenSTA's driver stage is 7 to 81 ps above ngspice and
its wire stage 6 to 188 ps below it, errors of opposite sign that largely cancel over the path. The kit flow's own set-up keeps that calculator for NLDM libraries, and
so does ``sta/path.tcl``. A probe of every case with ``dmp_ceff_two_pole`` and ``arnoldi``, before
the line was added and not committed, gave -10.3% and +20.1% at worst. The planted fault ``tests/faults/miller_factor_one.patch`` makes the
opposite-switching OpenSTA session read the SPEF at factor 1 and must fail the opposite row of
the ``ci_sample`` driver's case at N = 4.

Correlation study
-----------------

``swbus study`` plays back the real bus of every case (``swbus/study.py``): all three signal
lines, each driven by its own latch, on the same decks, cache and last-crossing delay as the timed
runs, both victim edges. Its runs are:

* the neighbours held at 0 and at 1 by their own enabled drivers, the quiet reference of each
  side of the sweeps (design review DR-6), which also measure the slope of the receiver input at
  its last half-supply crossing for the crosstalk model's band (design review DR-27);
* the neighbours switching the other way (opposite) and the same way, their gate clocks shifted so
  that the offset between their driver inputs and the victim's sweeps a window of three times the
  case's quiet bus delay on either side (design review DR-21), 41 points in ``make`` and 9 in CI;
  CI studies only the ``ci_sample`` driver's case at N = 4 and η = 1 of each kit, because the 41
  offsets of that sky130 case took 41 CPU minutes and of the sg13g2 one 15, and every case took
  12.2 CPU hours on sky130hd (14 cases) and 5.0 on sg13g2 (20 cases), summed over the runs of
  the first release's ``swbus study`` with other jobs on the machine. This release ran the held
  runs again for their slopes and added the refining runs, 1.4 CPU hours on sky130hd and 0.6 on
  sg13g2, with the grid runs taken from the cache;
* the refining runs of the opposite sweep around its largest point (below);
* the victim alone with its coupling grounded at factors 2, 3 and 4.

A case file is studied like a kit's case, ``swbus study FILE --offsets N`` with any odd N of 3 or
more; ``--ci`` takes a kit only, because it picks the kit's own sample case.

The offset of a run is measured, from the victim's and the first aggressor's driver inputs crossing
half the supply, and is what the curves are drawn against. The window is centred on the offset
at which the driver inputs cross together: the gate clocks are shifted by the target offset plus the
difference of the latch's Q delays of the two edges in the quiet runs, because a latch's rise and
fall delays differ (design review DR-6).

The maximum of the opposite sweep is found in two steps. The largest delay of the grid comes
first; a sweep whose largest delay lies at an end of its window fails, because its maximum was not
found. A falling sweep's maximum sits just before a sharp drop, where the noise stops pulling the
victim back, so the grid can under-read it (design review DR-36). The grid's largest point and its
two neighbours then bracket a golden-section search over the target offset, one run a step, until
the bracket is within 1% of the quiet bus delay, and fails past 16 runs. It took 7 or 8 runs a sweep
on the 41-point grids of this release's ``make`` and 10 or 11 on CI's 9-point grid. The searches of
every case of a kit run together, one run of each a round, to keep the workers busy. The refined
maximum and its measured offset are the study's figures, and the grid's stand beside them. On the
kits' own cases the refined maximum lay 0 to 14.7 ps (0.53 % at most) above the grid's
(``reports/study.md``). On the case file of design review DR-36, studied at 41 offsets outside
``make``, the falling sweep's grid maximum of 2.3395 ns at +0.800 ns refined to 2.3427 ns at
+0.885 ns, 3.2 ps higher, in 8 runs, just before the drop to 1.306 ns.

Beside the maximum stand OpenSTA's delays at factors 0, 1 and 2, the error of factor 2 against it,
and the effective coupling factor, the factor at which the grounded circuit meets the maximum,
found twice (design review DR-19): in OpenSTA at factors 0 to 4 in steps of 0.5, and from the
transistor-level runs grounded at factors 1 (the quiet timed run), 2, 3 and 4, each interpolated
linearly between the two factors that bracket the maximum. A maximum above the delay at factor 4 is
reported as beyond 4, never as 4. OpenSTA is timed before any simulation. Its scan ends at the first
factor whose load or slew lies beyond a table, and a maximum above the last factor timed is
reported as beyond that factor (table end), with the case, factor and stage that ended the scan
(design review DR-37). Factors 1 and 2 must lie inside the tables, or the study of the case fails
before it simulates.

``swbus report`` writes ``reports/study.md``, a table a kit, and one plot a case and edge under
``build/report/KIT/``.

The OpenSTA columns of ``reports/study.md`` (its delays at factors 0, 1 and 2, the factor-2 error
and the effective factor in OpenSTA) were timed on the libraries before the Z pin capacitance of
design review DR-55 and have not been timed again: the study sizes every run from OpenSTA's
delays, so each would run afresh (17.2 CPU hours on sky130hd and sg13g2 in the first release).
The study's transistor-level runs simulate no library value. The same change moved OpenSTA's
paths at factors 1 and 2 by -0.3% to -2.6% on sky130hd, -0.2% to -3.1% on sg13g2 and -0.4% to
-4.0% on sky130hdll (``reports/paths.md`` before and after the repair).

CI
--

``.ci/run`` installs what it uses (Magic and the other Debian packages where they are missing) and
runs ``make test``, then the steps of ``make sample`` and the sign-off of every configuration that
``make configs`` lists, and prints the wall time of each step. The tests run on two pytest-xdist
workers, and every ngspice of the tests runs on one thread. ``make sample`` extracts every cell
with Magic into ``build/netlists``, which ``[[rebuilt]]`` holds to ``netlists/``; characterises each
kit's ``ci_sample`` (the driver and the receiver) on the committed grids and the sample driver in
the extracted view, with the latches from their committed cell files; builds and times the
compared bus cases, plays the sample driver's cases back afresh in both views and holds them to
their records; and studies sky130hd's sample case with 9 offsets and sets the crosstalk model
against it. The sign-off's disable and constraints benches simulate the sample cells and read the
other cells from their bench records, and its paths bench reads every case from its playback record.

The steps of four runs of ``.ci/run`` on a clean clone, with an empty HOME, pinned to 2 cores. The
first three ran before the hdll kit, the last with it (three kits, six configurations):

.. list-table::
   :header-rows: 1

   * - step
     - second release, at 51ca049
     - wall seconds at 28c8a80
     - wall seconds at 8a31336
     - wall seconds at a2591a9
     - wall seconds at 51ca049
   * - install and tests
     - 557 tests on two workers (490 at a2591a9)
     - 799
     - 721
     - 546
     - 459
   * - extraction
     - Magic on the 20 cells of three kits (14 of two kits before)
     - 27
     - 23
     - 25
     - 38
   * - sample characterisation
     - driver and receiver of each kit (plain), the sample driver (extracted); two kits before
     - 366
     - 256
     - 350
     - 347
   * - playback
     - the sample driver's compared cases of each kit and view afresh, quiet and opposite, both
       edges, held to their records; the other cases built and timed only
     - 145
     - 145
     - 158
     - 211
   * - sample study
     - 9 offsets of the sample case, both kits at 28c8a80, sky130hd alone later
     - 736
     - 482
     - 473
     - 356
   * - sign-off
     - six configurations at the typical corner (plain and extracted of every kit); four before
     - 1,353
     - 135
     - 171
     - 189
   * - total
     -
     - 3,426
     - 1,762
     - 1,723
     - 1,600

Against the run at a2591a9 the hdll kit added 13 s of extraction, 53 s of playback and 18 s of
sign-off (sky130hdll 45 s with its two faults, sky130hdll-extracted 21 s), and the run stayed under
45 minutes without a further lever. Its tests and study took less than at a2591a9, within the
spread of this machine noted below. At 51ca049 sky130hd, sky130hdll and both of their extracted
configurations ended in PASS, and sg13g2 and sg13g2-extracted in OPEN on their ``tool:`` rows.

At 28c8a80 the sign-off of sg13g2 took 424 s and of sg13g2-extracted 593 s, nearly all of it the
constraints bench of sg13g2_dlhq_1 and the disable bench of the six drivers, which the bench
records took away (34 s and 42 s at 8a31336). In the first two runs the two test workers gained
nothing on one process (pytest's own figures 751 s and 676 s, against 746 s in one process on 2
cores outside CI), because the waveform decks of
``tests/test_characterise.py`` started ngspice without ``num_threads``, one OpenMP thread a core,
which spun against the other worker. With one thread a run pytest took 498 s of the 546 s step at
a2591a9. The first release's CI took 2,570 s at dd96b55, with no extracted view. The step times
vary by a tenth or so between runs on this machine (the sample characterisation took 256 s and
350 s for the same 2,220 transients). CI is kept under 45 minutes to leave room for that and
for a loaded machine.
