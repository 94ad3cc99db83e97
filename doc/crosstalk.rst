Crosstalk model of a coupled bus segment
========================================

A bus segment is modelled as one lumped RC line between two neighbours of the same kind. The
victim's driver and wire together have the resistance RT and the capacitance to ground CT. Each
neighbour couples to the victim through Cc = η·CT, and lines farther out are taken as grounded.
The intrinsic time constant of the segment is τ = RT·CT. SW is the number of neighbours that
switch, from 0 to 2. Voltages are fractions of the supply, the victim's input steps at t = 0, and
the neighbours' inputs step at the offset α. The model follows the paper on skew-dependent delay
in multi-segment bit-lines and the staggered latch bus, Section III, for aligned segments only
(misalignment m = 0). The functions are in ``swbus/model.py``.

Transfer functions
------------------

Writing the node equations of the victim and its two neighbours and eliminating the neighbours
gives the step response and the injected noise of Section III.B and III.C, with u = sτ.

.. math::

   V_{bN}(s) = \frac{1 + (1+2\eta)u}{s\,D(\eta)}, \qquad
   V_b(s) = \frac{SW\,\tau\,\eta}{D(\eta)}, \qquad
   D(\eta) = 1 + 2(1+2\eta)u + (1+4\eta+2\eta^2)u^2

The discriminant of D is 8η², so for η > 0 the two poles are real, negative and distinct. At
η = 0 the pole and zero cancel and the segment is a plain RC with time constant τ.

Single-pole signal
------------------

The noise-free response is replaced by vbN(t) = 1 − A0·exp(−t/(G0 τ)) for t ≥ 0. Its transform
times s is 1 − A0 G0 u/(1 + G0 u), which expands about s = 0 as

.. math::

   1 - A_0 G_0\,u + A_0 G_0^2\,u^2 - \dots

The exact s·VbN(s) expands as

.. math::

   1 - (1+2\eta)\,u + \left[2(1+2\eta)^2 - (1+4\eta+2\eta^2)\right]u^2 - \dots
   = 1 - (1+2\eta)\,u + (1+4\eta+6\eta^2)\,u^2 - \dots

The constant term matches by itself, since both settle at 1. Equating the u and u² coefficients
gives A0·G0 = 1 + 2η and A0·G0² = 1 + 4η + 6η², hence

.. math::

   G_0 = \frac{1+4\eta+6\eta^2}{1+2\eta}, \qquad A_0 = \frac{(1+2\eta)^2}{1+4\eta+6\eta^2}

A0 falls from 1 at η = 0 towards 2/3, so 2·A0 > 1 and the nominal delay of eq. 7 is positive.

.. math::

   t_{D,nom} = G_0\,\tau\,\ln(2A_0)

Aligned noise pulse
-------------------

The noise of SW neighbours is replaced by the double-pole pulse vb(t) = A1·t·exp(−t/(G1 τ)) of
eq. 9 and 10, whose transform is A1 (G1 τ)²/(1 + G1 u)². The two series are

.. math::

   A_1 G_1^2 \tau^2 \left(1 - 2G_1 u + \dots\right) \quad\text{and}\quad
   SW\,\tau\,\eta\left(1 - 2(1+2\eta)u + \dots\right)

Matching the constant term keeps the area of the pulse, SW·η·τ, and matching the u term keeps
its centroid at 2(1+2η)τ. This gives

.. math::

   G_1 = 1 + 2\eta, \qquad A_1 = \frac{SW\,\eta}{(1+2\eta)^2\,\tau}

A1 carries the unit 1/s, so that A1·t is a fraction of the swing. The pulse peaks at G1 τ with
the height ñ = A1 G1 τ/e = SW·η/(e(1+2η)), which stays below 1/e for any coupling.

The noise function takes a sign. The sign is −1 when the neighbours switch against the victim and
pull it back, and +1 when they switch with it.

Noisy transition
----------------

For an aligned segment whose SW neighbours switch against the victim at the same instant, the
response is the signal less the noise. Multiplied by s it is

.. math::

   \frac{1 + (1 + (2-SW)\eta)\,u}{D(\eta)}
   = 1 - \left(1+(2+SW)\eta\right)u
     + \left(1+4\eta+6\eta^2 + 2\,SW\,\eta(1+2\eta)\right)u^2 - \dots

Fitting the same single-pole form 1 − A2·exp(−t/(G2 τ)) to the first two moments, as for the
noise-free signal, gives A2·G2 = 1 + (2+SW)η and A2·G2² = 1 + 4η + 6η² + 2·SW·η(1+2η).

.. math::

   G_2 = \frac{1+4\eta+6\eta^2 + 2\,SW\,\eta(1+2\eta)}{1+(2+SW)\eta}, \qquad
   A_2 = \frac{1+(2+SW)\eta}{G_2}

With SW = 0 these fall back to G0 and A0. For SW = 2 and η = 1 they are G2 = 23/5 and
A2 = 25/23. An A2 above 1 makes the fitted curve start below zero, which the exact response does
not do. The fit is meant for the upper part of the edge.

Unequal drivers
---------------

The victim and its neighbours need not have the same RT. A tri-state driver pulls up and down
through different transistors, so when the neighbours switch the other way their RT is that of
the other edge (design review DR-6). With the victim at τ and both neighbours at τa, the node
equations give the noise

.. math::

   V_b(s) = \frac{SW\,\tau\,\eta}{(1 + (1+2\eta)s\tau)(1 + (1+2\eta)s\tau_a) - 2\eta^2 s^2\tau\tau_a}

which is SW·τ·η/D(η) at τa = τ. Its area is SW·η·τ, the victim's own, because the coupled charge
drains through the victim's driver. Its centroid is (1+2η)(τ + τa). The double pole that keeps both
has G1 = 1 + 2η on the time base τn = (τ + τa)/2 and A1 = SW·η·τ/(G1 τn)². ``noise_constants``
returns these constants with τn, and at τa = τ they are those of ``constants``. The noise
duration, the overlap threshold and the simultaneous bound then take (G1, A1) on τn, and the
signal keeps (G0, A0) on the victim's τ.

The quiet neighbours load the victim through their own RC, so the noise-free step response with
unequal drivers has its zero at the aggressors' τa.

.. math::

   V_{bN}(s) = \frac{1 + (1+2\eta)s\tau_a}{s\,P(s)}, \qquad
   P(s) = (1 + (1+2\eta)s\tau)(1 + (1+2\eta)s\tau_a) - 2\eta^2 s^2\tau\tau_a

``transforms`` returns this step with τa. A test solves the three node equations directly at
η = 0.7, τ = 10 ps, τa = 4 ps and s = 3·10¹⁰ s⁻¹ and holds the step (1.969·10⁻¹¹) and the noise
against them, with the aggressors faster and slower than the victim (design review DR-29).

Numerical inverse Laplace transform
-----------------------------------

``talbot`` inverts a transform on the fixed Talbot contour (Abate and Valkó, Multi-precision
Laplace transform inversion, Section 2), with 24 terms by default. ``transforms`` gives the three
s-domain responses above, with τa when the neighbours have their own. The tests sample each
inverted response to 80·G0 τ, take its area and first moment by the trapezoid rule, and recover
(G0, A0), (G1, A1) and (G2, A2) from them at η = 0.5, 1 and 2. The tests ask for 1 %; the
largest difference in a run of these tests' sums on 2026-12-20 was 0.001 %. The unequal-driver
constants are checked the same way with the aggressors 2.5 times slower and 0.4 times as slow as
the victim, at η = 0.7.

Accuracy of the fits
--------------------

``exact_signal`` and ``exact_noise`` invert the same s-domain expressions by partial fractions.
The poles come from ``numpy.roots`` on the polynomial in u, and each residue is the numerator over
the derivative of the denominator at its pole. They need η > 0 and raise at η = 0, where the two
poles of D coincide. They agree with ``talbot`` to 1e-7 of the swing. Against this exact response
the fits miss by the amounts below. A positive figure means the fit is later or higher. The
nominal delay's miss is beyond the 1 % that its test asks, so that test is a listed miss
(``test_nominal_delay_against_exact_step``, expected to fail).

============  ===============  ================  =================  =======================
η             tDnom            noise peak time   noise peak height  noisy 0 to 90 %, SW = 2
============  ===============  ================  =================  =======================
0.5           +1.9 %           +9.4 %            −2.1 %             −0.39 %
1             +2.5 %           +18.4 %           −3.9 %             −0.10 %
2             +2.1 %           +29.8 %           −5.8 %             +0.12 %
============  ===============  ================  =================  =======================

The noise pulse keeps its area and centroid but peaks too late and too low, because the exact
pulse is the difference of two exponentials with unequal time constants. The noise-free fit
places the half-swing point about 2 % late. The noisy fit is meant for the 90 % point, which it
places within 0.4 %.

Linear circuit
--------------

``LinearCircuit`` is the exact response of the same lumped circuit with unequal drivers, which
the playback compares beside the single-pole model. The victim's output is the step above plus
the signed noise SW·τ·η/P(s) delayed by the offset. The discriminant of P is
(1+2η)²(τ − τa)² + 8η²ττa, so for η > 0 its two poles are real, negative and distinct, and both
responses are sums of two exponentials. At a pole p the step's residue is
(1 + (1+2η)τa p)/(p P′(p)) and the noise's SW·τ·η/P′(p). The smaller pole is taken from the
product of the two to keep its digits. At η = 0 with equal taus the poles coincide and the class
raises. The tests hold both responses against ``talbot`` to 1e-7 of the swing at η = 0.7 with the
aggressors at τ, 0.4·τ and 2.5·τ. The delay is the last half-swing crossing of the sum, searched
as for ``delay`` over 40 time constants of the slower pole past the later switching event.

Delay at an offset
------------------

With the neighbours switching at α, the victim's output is r(t) + n(t − α) of eq. 15, where r is
the single-pole signal and n the signed noise pulse. ``delay`` returns the last time this sum
crosses half swing. It samples the sum on a grid of 40001 points, from the earlier of 0 and α to
40·G0 τ past the later one, takes the last change of side and closes that bracket by bisection.
A search that ends below half swing, or never changes side, raises. The window can be set in
units of G0 τ. A dip narrower than one grid step, which is a thousandth of G0 τ by default, is
not resolved.

``delays`` runs the same search for a list of offsets, 32 at a time. Each window is sampled on the
same grid, and each bracket is closed by cutting it into 64 parts at a time rather than halving
it, which keeps the calls few. ``delay`` and ``last_crossing`` are its one-window form, and a test
holds it against a bisection written in the test to 1e-12.

Noise duration
--------------

For aligned segments the pulse starts at z0 = 0 and peaks at t̃ = z0 + G1 τ (eq. 12). Its
duration (eq. 11) is a whole number of steps of G1 τ,

.. math::

   d_k = z_0 + k\,G_1\tau, \qquad \tilde n \cdot \frac{k}{e^{k-1}} \le N_{lim}

with k the smallest integer from 1 up that meets the condition. At aligned segments the left side
is exactly the pulse height at k·G1 τ, which falls steadily once k ≥ 1, so every later step also
stays within Nlim. The search gives up after a set number of steps, 100 by default, and then
reports no duration with the reason.

Overlap threshold
-----------------

Taking the age σ of the noise pulse at the victim's crossing as the parameter, the single-pole
signal gives t(σ) in closed form from r(t) = 0.5 − n(σ), and the offset is α(σ) = t(σ) − σ
(eq. 16).

.. math::

   t(\sigma) = G_0\tau\,\ln\frac{2A_0}{1 + 2\,n(\sigma)}

The overlap threshold (eq. 17) is α_OS = t(dk) − dk, with the pulse value at dk itself in t(dk).
A negative α_OS means the neighbours switch that long before the victim, so that the noise left
at the victim's crossing is within Nlim. When the noise duration is undecided within the
step limit, ``overlap_threshold`` returns no offset and the reason, never a number. A noise limit
of half swing or more raises.

Transition time and bounds
--------------------------

The 0 to 90 % time of eq. 18 is α_SS = G τ ln(10A), with (G0, A0) for a quiet transition and
(G2, A2) for an aligned noisy one.

The delay bounds of eq. 19 follow from the half-swing crossing of the single-pole signal against
a fixed noise level. With simultaneous switching the level is the full peak ñ,

.. math::

   t_{D,max} \le G_0\tau\,\ln\frac{2A_0\,e}{e - 2A_1G_1\tau}

and with offset switching it is the noise limit,

.. math::

   t_{D,max} \le G_0\tau\,\ln\frac{2A_0}{1 - 2N_{lim}}

Either bound raises when its log argument is not positive. That happens when the noise level
reaches half swing, because the victim then has no crossing that the signal alone can place. For
constants from ``constants`` the peak stays below 1/e and the simultaneous bound always exists.

Reading of the extracted text
-----------------------------

The text of the constants table (Table III-C1) survives only in fragments, so all six constants
here are derived again as above. The fragments agree with the derivation. One reads
A3 = (1+2η)/G3, the same pattern as A0 = (1+2η)/G0, where the numerator is the size of the u
coefficient. Another holds the
factor 1 + (2+SW)η, which is the u coefficient of the noisy transition and so A2·G2. A third
reads (η/τ)·SW with G1, which fits A1 = (η/τ)·SW/G1² once the lost exponent is restored. The
expression printed next to the label A0, (SW·η·T + τ + 4ητ + 6η²τ)/(τ(1+2η)), is read as G3 of
misaligned segments, since its SW·η·T term comes from the shifted counter-phase noise. It is not
used here.

Eq. 11 prints k0 in the condition and k in dk. It is read as one k, the smallest that meets the
condition, since the text asks that all larger k meet it as well. Eq. 14 at m = 0 prints
``A1 G1 τ |1/e|`` and is read as ñ = A1 G1 τ/e. The superscript SW on α in eq. 17
and 18 is set apart from its symbol in the extraction. It is read as naming the number of
switching neighbours the value holds for, not as a factor.

Against the playback
--------------------

``swbus model KIT`` plays the model back against the study of each case (``swbus/study.py``),
edge by edge, and writes ``build/model/KIT/model.json`` and ``model.csv``. The figures are the bus
part of each run, from the victim driver's input crossing half the supply to the last crossing of
the receiver's input, so the latch ahead and the receiver after it are outside the comparison.

Line. RT is the driver resistance plus the line's resistance. CT is the line's ground
capacitance plus the receiver's input and the two disabled drivers at the far end, with the pin
capacitances of the written library. Cc is the line's coupling to each neighbour, and η = Cc/CT,
which is below the case's η because CT holds the pins. The line is N π-sections, so its
resistance enters RT at its Elmore weight in the quiet run: times half of the spread capacitance
(wire and coupling) plus the pins at the far end, over all of it. Taken whole, the 2,852 Ω of the
sg13g2 ebufn_4 case at N = 5 (1,125 µm of Metal2) was more than the quiet run's 1.128 ns allows
for RT, and the fit failed. Since the fit sets RT itself, the weight changes only the split that
the report gives between driver and line, not the model's τ.

Fit. The driver resistance of each bus edge is fitted to the quiet playback run of that edge and
nothing else. ``quiet_bus_delay`` reads the bus delay from that run's own ngspice log, and fails
when the run is of another kind or edge, when the receiver input never crosses (a failed measure)
or when the log is garbled. In the quiet run the neighbours are their coupling capacitors grounded
once, so the line is one pole of RT·CT·(1+2η) and its half-swing time is that times ln 2. The fit
solves this for RT and takes off the line's weighted resistance; it fails when nothing is left
for the driver. No offset point and no held run enters it, and a test changes them all and asks for the
same fit; a planted patch (``tests/faults/model_fit_sees_offset.patch``) that lets the fit see one
offset point makes that test fail.

Sweeps. The victim takes its own edge's RT. In each sweep the noise takes the aggressors' edge:
in opposite switching the other edge's RT and the sign −1, in same-direction switching the
victim's RT and the sign +1. Both models are found at every simulated offset and on 201 offsets
spread evenly between the ends of the sweep. The single-pole delay is the last crossing of
eq. 15, and the linear one that of ``LinearCircuit`` with the same τ, τa and η.

Errors. The delay error of a point is (model − simulated)/simulated. Near a jump of the model's
delay a small misplacement along the offset axis becomes a large delay error, so each point
also has an offset error. It is the distance from the point's offset to the nearest offset at
which the model's curve, taken as linear between the 201 offsets and the sweep's own, meets the
simulated delay, in percent of the victim edge's quiet bus delay. It is positive when the model
meets the delay later. A point whose delay the curve never meets within the sweep has no offset
error and is counted as unmet. On the flat ends of a sweep, where the model settles at another
delay than the held run, the nearest equal delay lies on the model's nearest slope, so these
points carry offset errors that grow with their distance from it.

Band and references. Nlim is 0.05 of the swing. Each side of a sweep takes its reference from the
held run in which the neighbours sit at the value that they have on that side: their final value
on the early side (negative offsets) and their first value on the late side. The band of the
simulated curve is Nlim over the slope of that same held run at its last half-swing crossing,
which the study records as ``held_slope`` (a positive fraction of the supply per second), so
the simulated thresholds do not move when the fit moves (design review DR-27). A study record
without it, or with a slope that is not a positive finite number, fails with a request to run
the study again. The model's own band is Nlim over its quiet slope at half swing, 2·Nlim·G0 τ.

Thresholds. The simulated threshold of a side is the offset nearest the centre beyond which every
point of that side lies within the band of its reference, to the sweep's step. When the
outermost point is outside the band the sweep never settles on that side, and the threshold is
undecided, never a number. The model's threshold follows one rule on both sides (design review
DR-28): eq. 15 is scanned on 201 offsets from 0 outward, and the last exit from the band is
closed by bisection. ``late_threshold`` ends its scan where no noise can move the last crossing,
at the nominal delay for noise in the victim's direction and, for opposite noise, where the
signal stands the full noise peak above half swing. ``early_threshold`` ends it where the pulse
has fallen for good to the level that moves the single-pole crossing by the band at most,
0.5·(1 − exp(−band/(G0 τ))). A scan still outside the band at its end raises. Eq. 17 is
reported beside the early threshold as the paper's own figure. Its rounding of the noise
duration up to whole steps of G1 τ puts it further out: for sky130hd ebufn_1 at N = 4, η = 1,
victim bus rising, opposite switching, eq. 17 gives −2.862 ns and the scan −2.334 ns, and a test
holds both.

Bounds. The simultaneous bound of eq. 19 is held against every point of the opposite sweeps and
is not applied to same-direction sweeps, whose noise speeds the victim up. The offset bound is
held on each side against the points beyond the model's threshold of that side, and a side with
no such point is reported as not tested, never as held (design review DR-26).

Histograms. ``histogram`` counts errors in bins from a multiple of the bin width, each bin
holding its lower edge and not its upper one, 5 % wide for the delay error and 20 % for the
offset error. ``swbus report model`` writes ``reports/model.md`` with both models' errors, the
thresholds and bounds of every case, edge and sweep, the counts of bounds tested, held and
failed, and one PNG a kit and switching kind (``reports/model-KIT-SWEEP.png``) with the delay
error and the offset error of both models in two panels.

Run time. ``swbus model`` took 104 CPU seconds (127 s wall) on the 14 sky130hd cases and 141 CPU
seconds (184 s wall) on the 20 sg13g2 cases, each of 41 offsets, in the run that wrote this
release's model report. Most of it is the 201 dense offsets of both models, which do not shrink
with the sweep, so CI's 9-offset case costs about as much as one 41-offset case.

Results
-------

The figures here come from the model report of this release (``reports/model.md``), which
``swbus model`` wrote on 2026-12-21 from the 41-offset study of every case of both kits (14
sky130hd cases and 20 sg13g2 cases), run again with the held runs' slopes and the refined maxima.
Errors are over both switching directions, and the offset error is in percent of the victim
edge's quiet bus delay.

==========  ===================  ===================  ===================  ===================
kit         delay error,         delay error,         offset error,        offset error,
            single-pole          linear circuit       single-pole          linear circuit
==========  ===================  ===================  ===================  ===================
sky130hd    11.5 %, +310.2 %     9.6 %, +334.1 %      95.0 %, +572.8 %     69.2 %, +515.9 %
sg13g2      14.5 %, +231.3 %     7.2 %, +232.7 %      116.9 %, +476.8 %    75.5 %, +497.8 %
==========  ===================  ===================  ===================  ===================

Each cell gives the median of the error's size and the error of largest size. The offset errors
are over the points whose delay the curve meets, 2,026 and 1,558 of 2,296 points on sky130hd and
2,770 and 2,638 of 3,280 on sg13g2. The linear circuit halves the single-pole model's median delay
error on sg13g2 and takes a sixth off it on sky130hd, so most of the single-pole model's error
near zero offset is its single-pole form. Neither model removes the large errors, which the two
share.

==========  =====================  =====================  ============================
kit         early thresholds       late thresholds        bounds tested, held, failed
==========  =====================  =====================  ============================
sky130hd    28 of 56, 1.62 ns      56 of 56, 0.110 ns     85, 85, 0
sg13g2      43 of 80, 1.79 ns      80 of 80, 0.107 ns     120, 120, 0
==========  =====================  =====================  ============================

The threshold cells give the simulated thresholds decided and the median size of the model's
scan threshold minus the simulated one. The late thresholds are all decided, and the model's lie
about 0.11 ns from the simulated ones at the median, at most +0.343 ns (sky130hd) and +0.716 ns
(sg13g2). On the early side the model's scan lies 1.6 ns and 1.8 ns further out at the median,
and eq. 17 lies a further 0.27 ns and 0.25 ns out beside it, from its rounding of the noise
duration up to whole steps of G1 τn. The model's noise pulse lasts longer than the
transistor-level one. The double pole keeps the area and centroid of the linear pulse, and its
eq. 11 duration runs three to five steps of G1 τn. Which part of the remaining difference comes
from the pulse shape and which from the nonlinear drivers was not separated. At the median the
model's curve meets a simulated delay about one quiet bus delay away along the offset axis. The
wide early window and the flat ends of the sweeps, where the model settles at another delay than
the held run, both add to that, and the two were not separated. The held runs' bands are
narrower than the model's (6.5 % to 15 % of the held bus delay, against 19 % to 20 % of the
model's delay at the median), so a sweep whose outermost early point still lies outside its band
leaves the simulated early threshold undecided, 28 of 56 sweeps on sky130hd and 37 of 80 on
sg13g2.

The largest delay error is a misplaced jump. Opposite noise that arrives just after the victim's
crossing pulls the single-pole victim back below half swing, so its last crossing jumps late
until the noise arrives too late to do so. At sky130hd ebufn_1, N = 4, η = 2, victim bus rising,
the model's late threshold, where that jump ends, is +2.944 ns, and the simulation's own late
threshold is +2.602 ns. The model's jump is therefore 0.34 ns late. The sweep point at +2.927 ns
lies between the two, where the simulated delay has settled at 0.959 ns and the model's is still
3.933 ns, and the pointwise error makes that +310 %. Its offset error is +2.9 % of the quiet bus
delay, because the model's curve falls to 0.959 ns just past that point. The linear circuit's
jump ends later still, and its worst point (+334 %) is the next offset, +3.252 ns. The other large
errors come from same-direction noise that arrives early and lifts the single-pole signal, which
starts at 1 − A0 above zero, over half swing at once (−100 % at sg13g2 ebufn_2, N = 4, η = 2,
where the linear circuit is −23 % and −37 %).

The simultaneous bound of eq. 19 held on all 68 opposite sweeps, 4 % to 24 % above their largest
delay. The offset bound held on the late side of all 136 sweeps, where the largest points lie at
0.79 to 0.93 of it. It was tested on the early side of one sweep only, because the model's early
threshold lies beyond the sweep's window in every other, so the early side of the offset bound
stands untested on these cases (design review DR-26).
