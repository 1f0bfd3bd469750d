Closed forms
============

The closed forms give the crosstalk delta of a coupled route without a simulator run. They follow the region-by-region method of Dynamic Crosstalk Analysis in Coupled Interconnects for Ultra-Low Power Applications, Section 3 and Appendices 1 and 2. Two CMOS drivers switch capacitively coupled lumped RC lines, and the active transistor of each driver is a current source while it is saturated and a conductance after it leaves saturation. The derivation below is written from the paper's circuit, regions and boundary conditions. At the Liberty corners the paper's sub-threshold currents are replaced by the strong-inversion law described in *Device fit*. At the sub-threshold study corner the paper's own law is used, and beside it a variant with a drain factor (Sub-threshold forms). At every corner the circuit gains the driver's output capacitance, its gate-drain feed-through and the receiver's input capacitance.

``ebbxt closed-form ROUTESET`` computes the aligned quiet, in-phase and out-of-phase cases of every victim with one neighbour, on both victim edges and at every corner asked for, and writes ``build/closed_form/CORNER/ROUTESET.json``. The Liberty corners are the default, and ``ebbxt run`` asks for the study corner subvt with its study route set. It reads the route network, the device fit and the stage tables written by ``ebbxt characterise``, and never the pair runs. ``ebbxt closed-form-check ROUTESET`` then judges each delta against the direct pair runs described in *Pair runs*. ``ebbxt run`` takes both steps after the sign check. The solver works in V, mA, kohm, pF and ns.

Circuit
-------

Each line k consists of the last stage of its driver, a near node, the route resistance and a far node. Line 1 is the victim and line 2 its neighbour. The pair runs simulate the same network with a real receiver on the far node.

.. list-table:: Symbols
   :header-rows: 1

   * - symbol
     - meaning
     - taken from
   * - Vn_k, Vf_k
     - voltage of the near node (the driver's output) and of the far node (the receiver's input)
     - the solution
   * - R_k
     - route resistance
     - the route network (*Routes*)
   * - C_k
     - far-node capacitance to ground, which is the route's ground capacitance, its couplings to routes outside the pair (grounded) and the receiver's input capacitance to 50% of its swing, or that of the band of its charge against voltage that holds the far node's voltage (Cases)
     - the route network and the receiver's stage file
   * - Cc
     - coupling capacitance between the two far nodes
     - the route network
   * - Co_k
     - output capacitance of the driver on the near node
     - the output-stage AC run
   * - Cgd_k
     - gate-drain feed-through capacitance of the output stage
     - the output-stage AC run
   * - VDD
     - supply of the last stage, which is also the swing of its input
     - the driver's output pin at the corner
   * - Vin_k(t), T_k
     - input of the last stage, a straight ramp of full-swing time T_k that crosses 50% at t = 0
     - the driver's stage table at the route's input transition
   * - t_on
     - the time at which Vin_k crosses VT
     - Vin_k(t)
   * - s_k
     - -1 for a falling output, +1 for a rising one
     - the case
   * - I_k, Vds
     - current and drain-source voltage of the active transistor (the NMOS for a falling output, with Vds = Vn_k, and the PMOS for a rising one, with Vds = VDD - Vn_k)
     - the driver model
   * - VT, K, alpha, lambda, Pv
     - threshold voltage, current factor, velocity-saturation index, channel-length modulation and saturation-voltage factor of the alpha-power law
     - the device fit (*Device fit*)
   * - Vov, Vdsat
     - overdrive Vgs - VT, and saturation voltage Pv Vov^(alpha/2)
     - the law
   * - g, g_hold
     - conductance of a linear driver while its input ramps, and of a quiet neighbour that holds its rail
     - the law
   * - w
     - decay rates of the coupled network in one region
     - the network

Kirchhoff's current law at the four nodes gives

.. code-block:: text

   Co_k dVn_k/dt = -(Vn_k - Vf_k)/R_k + s_k I_k + Cgd_k dVin_k/dt
   C_1 dVf_1/dt + Cc (dVf_1/dt - dVf_2/dt) = (Vn_1 - Vf_1)/R_1
   C_2 dVf_2/dt + Cc (dVf_2/dt - dVf_1/dt) = (Vn_2 - Vf_2)/R_2

The inactive transistor of each driver is left out, as in the paper. With x = (Vn_1, Vf_1, Vn_2, Vf_2) the system reads

.. code-block:: text

   C dx/dt = -G x + f(t)

where C holds the capacitances (Cc off the diagonal), G the route conductances and every driver conductance, and f(t) every source term. Within one region G is constant, and f(t) is a sum of constant vectors and at most one term per driver of the form b (t - t_on)^alpha.

Driver model
------------

The active transistor is quasi-static and follows the alpha-power law of Sakurai and Newton as fitted in *Device fit*. Below Vdsat the law is K Vov^alpha (1 + lambda Vds)(2 - x) x with x = Vds / Vdsat, and above it K Vov^alpha (1 + lambda Vds).

.. list-table:: Driver modes
   :header-rows: 1

   * - mode
     - when
     - current of the active transistor
   * - idle
     - before the input ramp
     - none
   * - off
     - the input ramps below VT
     - none
   * - saturated, ramping
     - the input ramps and Vds lies above Vdsat
     - K (S (t - t_on))^alpha (1 + lambda Vds*), with S = VDD / T_k and Vds* frozen over the region
   * - saturated
     - after the ramp, with Vds above Vdsat
     - K Vov^alpha (1 + lambda Vds), exact because it is linear in Vds
   * - linear, ramping
     - the transistor has left saturation while its input still ramps
     - g Vds, with g the least-squares conductance of the law averaged over the region's part of the ramp
   * - linear
     - after the ramp, below Vdsat
     - the law's chord over the piece of drain voltage that holds Vds
   * - held
     - a quiet neighbour
     - g_hold (V_rail - Vn), with g_hold = 2 K Vov^alpha / Vdsat, the law's slope at Vds = 0 with the full overdrive

The feed-through Cgd_k dVin_k/dt flows in every mode while the input ramps. The least-squares conductance of the law over 0 to Vdsat is

.. code-block:: text

   g(Vov) = K Vov^alpha / Vdsat (5/4 + 9/10 lambda Vdsat)

and its time average while Vov ramps from V_a to V_b follows from integrating the two powers of Vov in closed form. After the ramp the linear law is split into equal pieces of drain voltage below Vdsat, and each piece is replaced by its chord, so that the current is continuous at every edge and the final state is the rail.

The factor (1 + lambda Vds) of a ramping saturated driver multiplies a current that changes with time, so it is frozen. It is first taken at the region's starting Vds, then at the mean of the starting and ending Vds of that first solution, and the region is solved again.

Regions
-------

The events of a driver are its ramp start, t_on, its ramp end, its saturation exit (Vds falls to Vdsat(t)) and the edges between its linear pieces. A region lasts from one event of either driver to the next.

The order of the regions is chosen for each driver from its computed saturation exit against its ramp end. In the fast order of the paper's Section 3 a driver stays saturated through its whole ramp and leaves saturation after it. In the slow order of the paper's Appendices 1 and 2 it leaves saturation while its input still ramps. Most of the kit's grid is slow in this sense, so the slow order is ordinary operation. For two drivers the orders combine freely, and the paper's Regions 1 to 4 are the case in which both drivers are fast. An exit exactly at the ramp end counts as fast, and a test checks that the delay is continuous across that boundary.

Within a region, a node without capacitance (a driver without output capacitance, which the tests use) is eliminated by its own equation. The rest is solved through the generalised eigenvalue problem G v = w C v. C is symmetric and positive definite and G is symmetric, so the decay rates w are real and not negative. With V^T C V = I, the modal coordinates y = V^T C x obey y' = -w y + V^T f(t), and each mode has the solution

.. code-block:: text

   y(t) = exp(-w h) y(t_a) + b0 (1 - exp(-w h)) / w + b1 [J(t - t_on) - exp(-w h) J(t_a - t_on)]
   J(u) = u^(alpha+1) / (alpha+1) 1F1(1; alpha+2; -w u)

with h = t - t_a the time into the region, b0 and b1 the modal weights of the constant and the power term, and 1F1 Kummer's confluent hypergeometric function, which gives the integral of exp(-w(u - s)) s^alpha from 0 to u. With w = 0 the constant term is b0 h and J(u) is u^(alpha+1)/(alpha+1). When every driver is linear or held, the last region runs to infinity. The paper's Region 4, the coupled linear system through its two eigenvalues, is the special case of that region without output capacitance.

Each crossing (a saturation exit, a piece edge, a band edge of a receiver or of a holding device, a far node at a threshold) is found by bracketing inside the region that holds it. The region's states are computed once on a grid, and the margin to every event of the region is read from that one grid. The first grid point past its level brackets each root, and only the earliest bracket is refined. Its first estimate is the inverse interpolation of time against the margin through the bracket's ends and the grid points on either side of it. The states are then computed at a pair of times one root tolerance apart about the estimate. A pair that straddles the level gives the root, and the states there, by linear interpolation between its two times. A pair that does not narrows the bracket and gives the slope for a Newton step to the next estimate. After a set number of pairs (``REFINE_PROBES``) Brent's method finishes the bracket. A crossing that lies in no region is an error, and a region shorter than the root tolerance is dropped, with its changes taken at its start.

The modes of a region depend only on its C and G. They are computed once for each pair of matrices, and every later region of the same solution, or of a later pass of the same driven last-stage input, with the same pair takes them again. The two passes of the frozen factor (1 + lambda Vds) share the grid and its power-term values as well, because only the term's weight differs between them.

Cases
-----

.. list-table:: Cases
   :header-rows: 1

   * - case
     - victim
     - neighbour
   * - quiet
     - switching
     - held by its on transistor on the rail that its input keeps (input low, as in the pair runs)
   * - in phase
     - switching
     - switching so that its far node moves the same way, aligned at t = 0
   * - out of phase
     - switching
     - switching so that its far node moves the other way, aligned at t = 0

The sense of the neighbour's edge comes from the table of cases that the pair runs read (``ebbxt/cases.py``). Both last-stage inputs cross 50% at t = 0, which is the alignment of the pair runs.

The victim's delay is the stage table's arrival (from the driver's input at 50% to its last stage's input at 50%) plus the far node's crossing of the receiver library's input threshold. Its transition is taken at the driver library's slew thresholds, like the far-node transition of the pair runs. The delta of a case is its delay minus the quiet delay of the same edge, so the stage arrival cancels.

The receiver's input capacitance depends on how fast its input moves. It is read from the receiver's input table at the transition that its line gives alone, with every coupling grounded. That transition comes from a first solution with the capacitance at the table's fastest point, measured at the receiver library's slew thresholds.

The receiver's input charge also depends on the input's voltage where its first stage switches (the c2p pin of sg13g2_IOPadOut4mA takes up far more charge per volt near 0.45 V than near its rails). The input table therefore holds, for each edge and input transition, the charge that has flowed into the pin from the start of the edge to the crossing of each tenth of the swing (10% to 90%). At the transition of its line alone, the incremental capacitance of each interval between two such levels is the charge that flowed in it over its voltage. Where the largest of these capacitances exceeds the least by more than a set share of the least (``RECEIVER_SHARE`` under Solver constants), the receiver is modelled by its charge against voltage: the far node's ground capacitance becomes the route's own plus the receiver's capacitance of the band that holds the far node's voltage, with band edges at the nine levels. The band below 10% of a rising edge takes the charge from the edge's start to 10%, and the band above 90% of a falling edge the charge from its start to 90%. The other outer band repeats its neighbour. A far node that reaches a band edge ends its region, and the next region starts from the same node voltages with the capacitance of the band it enters. Otherwise the receiver is the constant capacitance to 50% of its swing.

Glitch peak
~~~~~~~~~~~

The glitch cases hold the victim's input at a rail and switch its neighbour, as the direct glitch runs do, and name the victim by its input level (victim low, victim high) and the neighbour by the direction of its far node. The victim's output stage holds its far node's rail through the device that is on, at full overdrive: chords (``HOLD_PIECES``) between 0 and Vdsat of that device's own drain sweep at full overdrive from ``ebbxt fit`` (``hold_sweep`` in the fit file), chosen by the device's drain voltage in either direction, and the fitted saturated law above Vdsat. The sweep is taken rather than the fitted law because the law carries 4.5% to 13.1% less current than the sweep at drain voltages of 20 to 100 mV (the output stages of sg13g2_inv_4 and sg13g2_inv_8 at the three corners, in the CI run on a clean clone of revision ``a3190dc``), where a holding device works, and with the law's chords three of that run's 96 peaks lay 1.7 to 2.6 mV past the bound and the largest error was +22.6 mV. With 12 chords of the sweep the four peaks of core_victim at typ lay up to 1.6 mV higher than with 24, and with 48 up to 0.7 mV lower (its glitch cases computed again with the chord count changed, on the build of the CI run on a clean clone of revision ``ed4483e``). Each chord edge that the near node crosses ends a region. The neighbour is the switching driver of the delay cases, with its stage table's ramp, its gate-drain feed-through and its inactive device off while its input is below threshold. A neighbour with a driven last-stage input takes the drive that its own quiet case converged on, since its neighbour is held in that case too. The receivers are those of the delay cases, the victim's read on the edge that its far node bumps towards.

The peak is the largest excursion of the victim's far node from its rail in the direction of the neighbour's far node. Every region is sampled on an even grid (``PEAK_POINTS``), and each local largest excursion and each region end is a candidate, refined by a bounded search to the root tolerance (``ROOT_TOLERANCE_NS``). The last region, which never ends, is searched up to a number of its slowest time constants after its start (``PEAK_TIME_CONSTANTS``). The feed-through makes the far node dip the other way inside the neighbour's input ramp before it peaks, so the first zero of slope is not the peak. The closed-form peak is judged against the direct run's largest excursion of the same case, within the specification's bound given under Check against the direct runs.

Driven last-stage input
~~~~~~~~~~~~~~~~~~~~~~~

Where a driver's last-stage input is a net inside the cell (Xleveldown.padres_n of sg13g2_IOPadIn), the stage that drives it is weak, and the output stage's gate-drain capacitance couples the output, which the neighbour moves, back onto it. That net is taken as a node whose waveform is its single-cell waveform g_sc(t) plus a deviation Δg, driven by the departure Δv of the driver's output (the near node) from its single-cell waveform:

.. math::

   \frac{d\,\Delta g}{dt} = -r\,\Delta g + k\,\frac{d\,\Delta v}{dt}, \qquad \Delta g = 0 \text{ where the node has travelled 2\% of its swing}

.. list-table::
   :header-rows: 1

   * - symbol
     - meaning
     - source
   * - g_sc(t), v_sc(t)
     - the stage node's and the output's single-cell waveforms at the smallest load, sampled at 21 shares of the node's travel from 2% to 98%, with t = 0 at the node's 50% crossing
     - single-cell runs (``driven_input`` of the stage file)
   * - k
     - share of the node's capacitance that goes to the output, large-signal
     - regression over the difference of the single-cell runs at the smallest and the largest load
   * - r
     - the node's recovery rate, the drive's conductance over the node's capacitance (near 0 where the drive is a current source, as the level shifter's hv PMOS is on the pad's falling edge)
     - the same regression

The solution starts from the single-cell waveform (Δg = 0). Each of a fixed number of passes (``DRIVEN_PASSES``) integrates Δg from the coupled output of the pass before, exactly for a Δv that is linear between the points of an even grid over the node's sampled travel (``DRIVE_GRID``), moves the deviation a set share of the way from that of the pass before (``DRIVEN_RELAXATION``), and solves the lines again with the stage input g_sc + Δg as a piecewise-linear drive. The drive is the travel held from falling back, taken at evenly spaced levels of its travel from 2% to 98% (``DRIVE_PIECES``) and carried on to both rails along its first and last pieces. Every point of the drive is an event that ends a region. On a saturated piece whose overdrive is a + b (t - t1), the driver's current is K b^alpha (t - t0)^alpha, with t0 = t1 - a/b where the piece's overdrive would reach zero, so each piece keeps the closed form of the straight ramp. A last pass that still moves the victim's far-node crossing by more than ``DRIVEN_SETTLED_NS`` leaves the case undecided, and the command fails. The neighbour's stage input is shifted by the victim's stage crossing less its own, each taken in that route's quiet case, so that the two are aligned as the pair runs align them. A straight ramp crosses 50% at t = 0, so no quiet case is solved for its crossing.

Sub-threshold forms
-------------------

At the study corner subvt (tt, 25 C, 0.3 V) the supply lies below the threshold of every output stage, so each active transistor works in weak inversion over its whole swing. It follows the paper's sub-threshold law (its Section 2) with the one region boundary of *Device fit*:

.. list-table:: The paper's law
   :header-rows: 1

   * - region
     - current of the active transistor
   * - sub-saturation, Vds >= 4 Ut
     - B exp(Vov / (eta Ut))
   * - sub-linear, Vds < 4 Ut
     - gamma Vds exp(Vov / (eta Ut))

.. list-table:: Symbols of the sub-threshold forms
   :header-rows: 1

   * - symbol
     - meaning
     - taken from
   * - B, eta, gamma
     - current at Vgs = VT, slope factor and sub-linear conductance at Vgs = VT
     - the study fit (*Device fit*)
   * - VT, Ut
     - threshold of the typical fit and thermal voltage at 25 C
     - the study fit
   * - Vov
     - Vin_k - VT, below 0 over the whole swing
     - Vin_k(t)
   * - S, k
     - slope VDD / T_k of the stage input's ramp, and k = S / (eta Ut)
     - the driver's stage table
   * - B_on, g_on
     - B exp((VDD - VT) / (eta Ut)) and gamma exp((VDD - VT) / (eta Ut)), the current and conductance at full gate drive
     - the law
   * - lam
     - drain factor of the variant, per volt above 4 Ut
     - the study fit's variant

The circuit is that of Circuit above, which is the paper's Fig. 2b with the output capacitance, feed-through and receiver added. Kirchhoff's current law is unchanged, and only the drivers' modes differ.

.. list-table:: Driver modes of the sub-threshold forms
   :header-rows: 1

   * - mode
     - when
     - current of the active transistor
   * - idle
     - before the input ramp
     - none
   * - sub-saturated, ramping
     - the input ramps and Vds lies at or above 4 Ut
     - I_a exp(k (t - t_a)), with I_a = B exp(Vov(t_a) / (eta Ut)) at the region's start t_a
   * - sub-saturated
     - after the ramp, with Vds at or above 4 Ut
     - B_on
   * - sub-linear, ramping
     - the transistor has reached 4 Ut while its input still ramps
     - g Vds, with g the time average of gamma exp(Vov / (eta Ut)) over the region
   * - sub-linear
     - after the ramp, below 4 Ut
     - g_on Vds, exact
   * - held
     - a quiet neighbour, or a glitch case's victim
     - g_on Vds below 4 Ut in either direction of its drain voltage, and B_on above

A linear input ramp makes the sub-saturated current an exponential in time. With the modal coordinates of Regions, each mode obeys y' = -w y + b0 + b_e exp(k (t - t_a)), with b_e the modal weight of I_a, and its solution is

.. code-block:: text

   y(t) = exp(-w h) y(t_a) + b0 (1 - exp(-w h)) / w + b_e (exp(k h) - exp(-w h)) / (w + k)

with h = t - t_a. This is the paper's Region 1 term, (exp(k t) - exp(-w (t - t0)) exp(k t0)) / (w + k) with t0 the region's start. The rate k is positive and w is not negative, so w + k never vanishes, and the code evaluates the bracket as expm1(k h) - expm1(-w h) so that a short region keeps its digits. After the ramp a sub-saturated driver is the constant current B_on, the paper's Region 2. Once its drain voltage falls to 4 Ut it becomes the conductance g_on, the paper's Region 3 for the first driver and Region 4 for both, where the coupled linear system decays through its eigenvalues.

.. list-table:: The paper's regions for fast ramps (its Section 3), for one driver that leaves sub-saturation first
   :header-rows: 1

   * - region
     - lasts
     - first driver
     - second driver
   * - 1
     - while the inputs ramp
     - sub-saturated, ramping
     - sub-saturated, ramping
   * - 2
     - from the ramps' end to the first driver's exit at 4 Ut
     - sub-saturated
     - sub-saturated
   * - 3
     - to the second driver's exit
     - sub-linear
     - sub-saturated
   * - 4
     - after both exits
     - sub-linear
     - sub-linear

In phase both active devices are nmos or both pmos (the paper's Case I), and out of phase one is the nmos of one driver and the other the pmos of the other (its Case II, MN1 and MP2). The paper finds the first exit in closed form and the second by Newton-Raphson. Here every exit is a crossing of Vds = 4 Ut, found by the same bracketing as every event, and the order of the regions follows from each driver's own events as in Regions.

With a slow ramp a driver reaches 4 Ut while its input still ramps, as in the paper's Appendices 1 and 2. Its conductance gamma exp(Vov / (eta Ut)) then grows with time, and the modal solution needs a constant one. The region's conductance is therefore its time average over the region's part of the ramp, gamma exp(Vov_a / (eta Ut)) (exp(x) - 1) / x with x the rise of Vov over the region in units of eta Ut, in the way the strong-inversion form takes its time-averaged least-squares conductance. A region of this mode ends where the overdrive has risen by ``RAMP_PIECE_SHARE`` of eta Ut, so that the conductance grows by at most 28% over it. On the test's slow ramp (a 600 ns ramp that leaves sub-saturation 45 ns before its end) this holds the crossings below 4 Ut within 0.18% of the integration below, where one region over the whole ramp left them 1.06% off.

The law's current jumps at the boundary, from gamma 4 Ut exp(Vov / (eta Ut)) below it to B exp(Vov / (eta Ut)) above it, because B and gamma are fitted on either side of it. For every output stage of the study fit B is the smaller, so a falling drain voltage sees its current rise at 4 Ut and goes on falling, and a held device pushed past 4 Ut carries less current above it and is pushed on. No drain voltage is left to chatter at the boundary. A held victim whose drain voltage just reaches 4 Ut has a glitch peak under 1 mV higher than one that just misses it (``tests/test_subthreshold.py``).

A quiet neighbour and a glitch case's held victim stand on the same law at full gate drive, with its two regions. Below 4 Ut in either direction of its drain voltage it is the conductance g_on, and above 4 Ut the current B_on, and a region ends where its drain voltage crosses 4 Ut. Beyond its rail, where the drain voltage is negative, the device swaps its source and drain and conducts exponentially, while the law stays linear. This is one of the causes of the misses at the study corner (Results).

The paper's law holds no dependence on drain voltage above 4 Ut, while the kit's devices have one (*Device fit*). The variant adds a drain factor, linear because the kit's current rises almost linearly over the study swing (sg13g2_inv_4's nmos at Vgs = 0.3 V carries 62.98, 71.42, 80.12 and 89.05 nA at Vds = 0.15, 0.2, 0.25 and 0.3 V, steps that grow by about 3% where an exponential in Vds would grow them by 13%):

.. list-table:: The variant's law
   :header-rows: 1

   * - region
     - current of the active transistor
   * - sub-saturation, Vds >= 4 Ut
     - B exp(Vov / (eta Ut)) (1 + lam (Vds - 4 Ut))
   * - sub-linear, Vds < 4 Ut
     - gamma Vds exp(Vov / (eta Ut))

After the ramp the variant is the constant B_on (1 - 4 Ut lam) and the conductance B_on lam, so it stays exact. While the input ramps the factor multiplies an exponential in time, so it is frozen as the strong-inversion form freezes (1 + lambda Vds), at the region's starting drain voltage and then at the mean of that and the region's end (``LAMBDA_PASSES``). The variant is fitted the same way as the paper's law (*Device fit*), solved by the same code and judged by the same check, and the paper's form is always computed and judged beside it.

Numerical integration of the same circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``ebbxt/integration.py`` integrates the same circuit with the same law, without the closed forms' algebra. Each driver's current is the law itself, the exponential of the ramping input and the sub-linear conductance that grows with it. SciPy's solve_ivp (Radau) runs at ``RELATIVE_TOLERANCE`` and ``ABSOLUTE_TOLERANCE_V`` over segments between events, and each segment holds the region of every sub-threshold device and the band of every receiver fixed, so that its right-hand side is smooth. A segment ends at a corner of an input ramp, at a device's drain voltage crossing 4 Ut or at a receiver's band edge, and the integration stops at the far node's crossing of the delay level.

At the study corner ``ebbxt closed-form`` integrates every aligned in-phase and out-of-phase case of both forms this way, and writes the crossing and the difference in percent of the case's delay under ``integration`` of the case. ``ebbxt closed-form-check`` fails when a difference exceeds the bound given under Check against the direct runs, or when a case lacks it, so that a slip in the algebra is told apart from the law's own error against ngspice. A slip planted in a test fails this bound, whether the decay is dropped from the exponential integral or the drain factor's reference at 4 Ut is turned round, while the same cases without the slip pass.

Inputs from the project's runs
------------------------------

.. list-table:: Inputs
   :header-rows: 1

   * - figure
     - run
     - file
   * - VT, K, alpha, lambda and Pv of each output-stage transistor
     - the device sweeps of ``ebbxt fit``
     - ``build/fit/CORNER.json``
   * - B, eta, gamma and Ut of each output-stage transistor at the study corner, and lam of its variant
     - the device sweeps of ``ebbxt fit`` at 0.3 V
     - ``build/fit/subvt.json`` (``subthreshold`` and ``subthreshold_dibl``)
   * - stage arrival and ramp against the cell's input transition
     - single-cell transient runs without coupling, at the cell's characterisation input transitions and smallest load, saving the last stage's input (A of an inverter, Xleveldown.padres_n of sg13g2_IOPadIn), each at the step of characterisation (Characterisation, Testbench); a run whose step does not resolve the output's edges or the stage node's stops the command
     - ``build/stages/CORNER/CELL.json`` (``stage``)
   * - receiver input capacitance to 50% of its swing, and its charge at each tenth of the swing
     - the same runs, as the charge from the ramp's start to the input's 50% crossing over half the swing, and to each crossing from 10% to 90%
     - the same file (``input``)
   * - the stage node's and the output's waveforms at 21 shares of the node's travel, and k and r, against the cell's input transition, for a driver whose last-stage input is a net inside the cell
     - the single-cell runs above at the smallest load and the same runs at the largest load of the cell's grid, both at the smallest load's step, because the fit takes the difference of their stage nodes
     - the same file (``driven_input``)
   * - Co and Cgd of the output stage
     - an AC run at 100 MHz of the output stage's two transistors with their netlist parameters. Co is the drain's capacitance with the gate at its final level, averaged over the drain at its starting rail, a quarter of the swing from it and 50%. Cgd is the gate-to-drain transcapacitance with the drain at its starting rail, averaged over the gate at 25%, 50% and 75%.
     - the same file (``output_stage``)

``ebbxt characterise`` writes a stage file for every characterised cell. A cell whose output is not driven by one NMOS and one PMOS (the output pads) has only its input table. At the study corner it writes the stage files of the study's core cells alone, at the smallest load, so a cell whose last-stage input lies inside it (sg13g2_buf_1) has no driven-input table there and names the reason in ``driven_input_reason``. The closed forms refuse such a cell as a driver.

Solver constants
----------------

Every constant that sets how the closed forms are solved is given below, from ``ebbxt/closed_form.py`` and ``ebbxt/crosstalk.py``, and every constant of the numerical integration of the sub-threshold forms, from ``ebbxt/integration.py``.

.. list-table:: Solver constants
   :header-rows: 1

   * - constant
     - value
     - unit
     - meaning
   * - ``BRACKET_POINTS``
     - 64
     - none
     - intervals of the grid on which a finite region is searched for a crossing (65 samples)
   * - ``OPEN_STEP_NS``
     - 1e-4
     - ns
     - offset from the region's start of the first point of the grid on which an open-ended region is searched
   * - ``OPEN_DOUBLINGS``
     - 60
     - none
     - points of that grid, each at twice the offset of the one before. The interval that brackets the crossing is then searched as a finite region.
   * - ``ROOT_TOLERANCE_NS``
     - 1e-9
     - ns
     - spacing of each pair of times that brackets a crossing, and tolerance of Brent's method on a crossing time and of the bounded search for a glitch peak. An event closer than this counts as past, and a region shorter than this is dropped.
   * - ``REFINE_PROBES``
     - 4
     - none
     - pairs of times evaluated about the estimates of a crossing before Brent's method finishes its bracket
   * - ``LAMBDA_PASSES``
     - 2
     - none
     - passes that settle the frozen factor (1 + lambda Vds*) of a ramping saturated driver
   * - ``LINEAR_PIECES``
     - 3
     - none
     - chords that stand for the linear law after the input ramp (edges at 2 Vdsat/3 and Vdsat/3)
   * - ``HOLD_PIECES``
     - 24
     - none
     - chords of a holding device's drain sweep between 0 and Vdsat, finer than those of a switching driver because a holding device works near zero drain voltage, where the law bends most
   * - ``OVERDRIVE_SPAN_V``
     - 1e-12
     - V
     - an overdrive span below this takes the conductance at its upper end instead of the time average
   * - ``RAMP_PIECE_SHARE``
     - 0.25
     - none
     - share of eta Ut by which a sub-threshold driver's overdrive rises over one linear ramping region, so that its conductance grows by at most exp(0.25) = 1.28 over the region whose time average stands for it
   * - ``PIECE_EDGE_V``
     - 1e-12
     - V
     - a drain voltage this close above a piece's lower edge has left the piece
   * - ``TRAVEL_TOLERANCE_V``
     - 1e-12
     - V
     - largest offset of a stage input's travel from 0 at its first point and from its swing at its last
   * - ``MAX_REGIONS``
     - 64
     - none
     - largest number of regions in one solution. A solution that needs more is an error.
   * - ``GROWING_RATE_SHARE``
     - 1e-9
     - none
     - a decay rate below minus this share of the size of the largest rate (at least 1) is a growing mode and an error. A negative rate above that is taken as 0.
   * - ``PEAK_POINTS``
     - 256
     - none
     - intervals of the grid on which each region is sampled in the glitch peak search
   * - ``PEAK_TIME_CONSTANTS``
     - 20
     - none
     - slowest time constants of the last region, after its start, over which the glitch peak is searched
   * - ``BAND_MARGIN_V``
     - 1e-9
     - V
     - margin past a band edge of a banded receiver, so that a region that opens on an edge does not close at once
   * - ``FINAL_TIME_NS``
     - 1e6
     - ns
     - time after the start of the last region at which its state stands for the final value
   * - ``FINAL_MARGIN_V``
     - 1e-9
     - V
     - margin by which a far node's final value must pass a level for the crossing to lie in a region
   * - ``RECEIVER_SHARE``
     - 0.2
     - none
     - spread of a receiver's band capacitances, as a share of the least, above which the receiver is modelled by its charge against voltage
   * - ``DRIVEN_PASSES``
     - 8
     - none
     - passes of a driven last-stage input after the one from the single-cell waveform
   * - ``DRIVEN_RELAXATION``
     - 0.5
     - none
     - share of the step from one pass's deviation to the next that is taken, because on a current-source drive whole steps alternate about the answer and close on it slowly
   * - ``DRIVEN_SETTLED_NS``
     - 1e-4
     - ns
     - largest move of the victim's far-node crossing in the last pass
   * - ``DRIVE_PIECES``
     - 8
     - none
     - pieces of the drive between 2% and 98% of its travel
   * - ``DRIVE_GRID``
     - 400
     - none
     - intervals of the grid on which Δg is integrated
   * - ``INTEGRATION_HORIZON``
     - 20
     - none
     - multiple of the closed-form crossing time, or of the input ramp where that is longer, up to which the numerical integration of a sub-threshold case looks for its crossing
   * - ``RELATIVE_TOLERANCE``
     - 1e-10
     - none
     - relative tolerance of SciPy's solve_ivp in that integration
   * - ``ABSOLUTE_TOLERANCE_V``
     - 1e-12
     - V
     - absolute tolerance of the same integration on every node voltage
   * - ``MAX_SEGMENTS``
     - 400
     - none
     - largest number of segments of that integration, each ended by a corner of an input ramp, a boundary of a sub-threshold device or a band edge of a receiver

The specification's bounds, ``DELTA_LIMIT_PCT``, ``DELTA_LIMIT_PS`` and ``GLITCH_LIMIT_MV`` of ``ebbxt/crosstalk.py``, are given under Check against the direct runs.

Check against the direct runs
-----------------------------

.. list-table:: Bound of the specification
   :header-rows: 1

   * - bound
     - limit
     - constants
   * - closed-form delta against the direct delta of the same case
     - within 5% of the direct delta or 2 ps, whichever is larger
     - ``DELTA_LIMIT_PCT``, ``DELTA_LIMIT_PS``
   * - closed-form glitch peak against the direct run's largest excursion of the same case
     - within 20 mV
     - ``GLITCH_LIMIT_MV``
   * - closed-form delay of a sub-threshold case against the numerical integration of its own circuit
     - within 0.5% of the delay
     - ``INTEGRATION_LIMIT_PCT``

The last bound is the project's own, set with the sub-threshold forms, and the others are the specification's. Every aligned in-phase and out-of-phase case of every victim with one neighbour is judged, on both victim edges and at every corner checked. At the study corner the paper's form and its variant are judged alike, and the variant's keys end in its name (``closed_form:ROUTESET/subvt/VICTIM/CASE/EDGE/dibl``). A case within the bound is claimed. A case that misses is left out of the claimed set and stands in ``signoff/pending`` by name (``closed_form:ROUTESET/CORNER/VICTIM/CASE/EDGE``) with its measured error. ``ebbxt closed-form-check`` fails on any miss that the pending list does not name, and on any ``closed_form`` row of the route set under which no case misses. A row belongs to the route set when its route-set part (up to its first ``/``), read as a pattern, matches the route set's name, so ``closed_form:ring_*/typ/in_victim/*`` is judged with ``ring_sample``. A row whose corner part is a pattern is judged only when every corner that it can match was checked in the run, because its miss may lie at a corner that was not. The corners that a row can match are the Liberty corners, and the study corner in a run that checks it. A ``*`` also matches ``/``, so a star in the route-set part reaches every corner and its row is judged only in a run of every corner. The delay error and the far-node transition error of every case, quiet included, are reported beside the delta. Every comparison is written to ``build/closed_form/CORNER/ROUTESET.check.json``.

A victim with two neighbours (``bus_middle`` in the sample) is not described by the two-line form. It is recorded under ``not_two_line`` in the result.

Results
-------

The errors are closed form minus direct run. In the sample, ``in_victim`` and ``in_aggressor`` are the same route twice, and so are ``bus_left`` and ``bus_right``, so their figures repeat. Each case and glitch is solved once for its circuit (the two routes with their drivers, receivers, couplings and loads), and a route whose circuit repeats another's takes its results, as its pair runs do.

.. begin of the part written by doc/closed_form_table.py

The rest of this section, up to the remarks on the misses, is generated by ``doc/closed_form_table.py`` from ``build/closed_form/CORNER/ring_sample.check.json`` of the route set ring_sample at typ, slow and fast, from the main job on a clean clone of revision 325d3ba.

.. list-table:: Summary
   :header-rows: 1

   * - corner
     - cases judged
     - claimed
     - worst claimed delta error (ps)
     - size of the delay error, median / largest (ps)
     - size of the transition error, median / largest (ps)
   * - typ
     - 32
     - 30
     - -1.78 (in_aggressor/in_phase/rise)
     - 2.3 / 10.4
     - 1.5 / 9.9
   * - slow
     - 32
     - 30
     - -2.83 (out_victim/out_of_phase/fall)
     - 3.1 / 17.3
     - 1.7 / 24.0
   * - fast
     - 32
     - 30
     - -1.65 (out_victim/out_of_phase/fall)
     - 1.4 / 6.0
     - 1.1 / 4.9

.. csv-table:: Misses
   :header: corner,victim,case,edge,closed form (ps),direct (ps),error (ps),bound (ps)

   typ,in_aggressor,out of phase,fall,+41.72,+39.20,+2.52,2.00
   typ,in_victim,out of phase,fall,+41.72,+39.20,+2.52,2.00
   slow,in_aggressor,in phase,rise,-36.82,-34.44,-2.38,2.00
   slow,in_victim,in phase,rise,-36.82,-34.44,-2.38,2.00
   fast,in_aggressor,out of phase,fall,+30.17,+27.77,+2.40,2.00
   fast,in_victim,out of phase,fall,+30.17,+27.77,+2.40,2.00

.. csv-table:: Claimed cases at typ
   :header: victim,case,edge,closed form (ps),direct (ps),error (ps),bound (ps)

   bus_left,in phase,rise,-7.67,-8.16,+0.50,2.00
   bus_left,in phase,fall,-9.55,-10.21,+0.65,2.00
   bus_left,out of phase,rise,+6.71,+6.48,+0.23,2.00
   bus_left,out of phase,fall,+14.46,+13.93,+0.53,2.00
   bus_right,in phase,rise,-7.67,-8.16,+0.50,2.00
   bus_right,in phase,fall,-9.55,-10.21,+0.65,2.00
   bus_right,out of phase,rise,+6.71,+6.48,+0.23,2.00
   bus_right,out of phase,fall,+14.46,+13.93,+0.53,2.00
   core_aggressor,in phase,rise,-7.87,-8.40,+0.54,2.00
   core_aggressor,in phase,fall,-9.22,-10.29,+1.07,2.00
   core_aggressor,out of phase,rise,+5.23,+5.01,+0.22,2.00
   core_aggressor,out of phase,fall,+9.51,+9.85,-0.34,2.00
   core_victim,in phase,rise,-23.06,-24.25,+1.20,2.00
   core_victim,in phase,fall,-28.29,-29.42,+1.13,2.00
   core_victim,out of phase,rise,+35.39,+35.72,-0.33,2.00
   core_victim,out of phase,fall,+48.19,+49.06,-0.87,2.45
   in_aggressor,in phase,rise,-24.32,-22.54,-1.78,2.00
   in_aggressor,in phase,fall,-33.81,-33.24,-0.57,2.00
   in_aggressor,out of phase,rise,+2.12,+2.90,-0.78,2.00
   in_victim,in phase,rise,-24.32,-22.54,-1.78,2.00
   in_victim,in phase,fall,-33.81,-33.24,-0.57,2.00
   in_victim,out of phase,rise,+2.12,+2.90,-0.78,2.00
   out_aggressor,in phase,rise,-9.53,-9.86,+0.33,2.00
   out_aggressor,in phase,fall,-12.66,-13.13,+0.47,2.00
   out_aggressor,out of phase,rise,+9.09,+8.75,+0.33,2.00
   out_aggressor,out of phase,fall,+18.91,+19.01,-0.10,2.00
   out_victim,in phase,rise,-35.80,-36.76,+0.96,2.00
   out_victim,in phase,fall,-46.38,-47.74,+1.36,2.39
   out_victim,out of phase,rise,+56.40,+55.00,+1.40,2.75
   out_victim,out of phase,fall,+81.39,+82.70,-1.30,4.13

.. csv-table:: Claimed cases at slow
   :header: victim,case,edge,closed form (ps),direct (ps),error (ps),bound (ps)

   bus_left,in phase,rise,-10.96,-10.94,-0.02,2.00
   bus_left,in phase,fall,-13.45,-14.01,+0.56,2.00
   bus_left,out of phase,rise,+10.19,+9.66,+0.53,2.00
   bus_left,out of phase,fall,+18.41,+17.27,+1.14,2.00
   bus_right,in phase,rise,-10.96,-10.94,-0.02,2.00
   bus_right,in phase,fall,-13.45,-14.01,+0.56,2.00
   bus_right,out of phase,rise,+10.19,+9.66,+0.53,2.00
   bus_right,out of phase,fall,+18.41,+17.27,+1.14,2.00
   core_aggressor,in phase,rise,-8.70,-9.51,+0.81,2.00
   core_aggressor,in phase,fall,-10.24,-11.37,+1.13,2.00
   core_aggressor,out of phase,rise,+7.07,+6.56,+0.50,2.00
   core_aggressor,out of phase,fall,+13.09,+12.04,+1.05,2.00
   core_victim,in phase,rise,-33.87,-34.93,+1.06,2.00
   core_victim,in phase,fall,-41.42,-42.52,+1.09,2.13
   core_victim,out of phase,rise,+60.35,+62.13,-1.77,3.11
   core_victim,out of phase,fall,+74.70,+76.54,-1.84,3.83
   in_aggressor,in phase,fall,-54.79,-52.91,-1.88,2.65
   in_aggressor,out of phase,rise,+0.50,+1.99,-1.49,2.00
   in_aggressor,out of phase,fall,+64.15,+62.16,+1.99,3.11
   in_victim,in phase,fall,-54.79,-52.91,-1.88,2.65
   in_victim,out of phase,rise,+0.50,+1.99,-1.49,2.00
   in_victim,out of phase,fall,+64.15,+62.16,+1.99,3.11
   out_aggressor,in phase,rise,-14.07,-14.43,+0.36,2.00
   out_aggressor,in phase,fall,-17.43,-18.59,+1.16,2.00
   out_aggressor,out of phase,rise,+13.62,+12.91,+0.71,2.00
   out_aggressor,out of phase,fall,+24.43,+23.07,+1.36,2.00
   out_victim,in phase,rise,-61.13,-62.29,+1.16,3.11
   out_victim,in phase,fall,-73.53,-75.21,+1.68,3.76
   out_victim,out of phase,rise,+97.04,+98.05,-1.01,4.90
   out_victim,out of phase,fall,+125.64,+128.47,-2.83,6.42

.. csv-table:: Claimed cases at fast
   :header: victim,case,edge,closed form (ps),direct (ps),error (ps),bound (ps)

   bus_left,in phase,rise,-7.21,-7.70,+0.49,2.00
   bus_left,in phase,fall,-8.52,-9.09,+0.57,2.00
   bus_left,out of phase,rise,+6.86,+6.68,+0.18,2.00
   bus_left,out of phase,fall,+10.93,+10.72,+0.22,2.00
   bus_right,in phase,rise,-7.21,-7.70,+0.49,2.00
   bus_right,in phase,fall,-8.52,-9.09,+0.57,2.00
   bus_right,out of phase,rise,+6.86,+6.68,+0.18,2.00
   bus_right,out of phase,fall,+10.93,+10.72,+0.22,2.00
   core_aggressor,in phase,rise,-7.45,-7.69,+0.24,2.00
   core_aggressor,in phase,fall,-8.64,-9.00,+0.37,2.00
   core_aggressor,out of phase,rise,+5.16,+4.89,+0.27,2.00
   core_aggressor,out of phase,fall,+6.62,+7.11,-0.50,2.00
   core_victim,in phase,rise,-21.04,-21.34,+0.30,2.00
   core_victim,in phase,fall,-23.72,-24.39,+0.67,2.00
   core_victim,out of phase,rise,+24.48,+25.05,-0.57,2.00
   core_victim,out of phase,fall,+31.24,+31.60,-0.36,2.00
   in_aggressor,in phase,rise,-15.68,-14.57,-1.11,2.00
   in_aggressor,in phase,fall,-22.52,-21.55,-0.97,2.00
   in_aggressor,out of phase,rise,+3.76,+3.73,+0.03,2.00
   in_victim,in phase,rise,-15.68,-14.57,-1.11,2.00
   in_victim,in phase,fall,-22.52,-21.55,-0.97,2.00
   in_victim,out of phase,rise,+3.76,+3.73,+0.03,2.00
   out_aggressor,in phase,rise,-9.14,-9.23,+0.09,2.00
   out_aggressor,in phase,fall,-10.95,-11.10,+0.15,2.00
   out_aggressor,out of phase,rise,+9.00,+8.91,+0.09,2.00
   out_aggressor,out of phase,fall,+13.80,+14.52,-0.72,2.00
   out_victim,in phase,rise,-25.78,-26.28,+0.50,2.00
   out_victim,in phase,fall,-30.99,-31.51,+0.53,2.00
   out_victim,out of phase,rise,+37.88,+37.40,+0.48,2.00
   out_victim,out of phase,fall,+50.75,+52.40,-1.65,2.62

.. list-table:: Glitch peaks
   :header-rows: 1

   * - corner
     - peaks judged
     - claimed
     - worst claimed error (mV)
     - size of the error, median / largest (mV)
   * - typ
     - 32
     - 32
     - +14.6 (core_victim/victim_low/aggressor_rise)
     - 2.7 / 14.6
   * - slow
     - 32
     - 32
     - +13.8 (core_victim/victim_low/aggressor_rise)
     - 1.8 / 13.8
   * - fast
     - 32
     - 32
     - +13.3 (core_victim/victim_low/aggressor_rise)
     - 3.4 / 13.3

No glitch peak missed the bound.

.. csv-table:: Claimed glitch peaks at typ
   :header: victim,held,neighbour's far node,closed form (mV),direct (mV),error (mV),bound (mV)

   bus_left,victim low,rise,119.7,117.1,+2.6,20
   bus_left,victim low,fall,147.6,146.7,+0.9,20
   bus_left,victim high,rise,99.0,98.3,+0.7,20
   bus_left,victim high,fall,120.1,118.6,+1.5,20
   bus_right,victim low,rise,119.7,117.1,+2.6,20
   bus_right,victim low,fall,147.6,146.7,+0.9,20
   bus_right,victim high,rise,99.0,98.3,+0.7,20
   bus_right,victim high,fall,120.1,118.6,+1.5,20
   core_aggressor,victim low,rise,117.2,112.8,+4.4,20
   core_aggressor,victim low,fall,146.0,144.1,+1.9,20
   core_aggressor,victim high,rise,91.3,89.8,+1.5,20
   core_aggressor,victim high,fall,110.4,107.7,+2.8,20
   core_victim,victim low,rise,227.3,212.7,+14.6,20
   core_victim,victim low,fall,274.8,267.6,+7.2,20
   core_victim,victim high,rise,185.0,176.9,+8.1,20
   core_victim,victim high,fall,201.4,191.9,+9.5,20
   in_aggressor,victim low,rise,122.9,121.6,+1.3,20
   in_aggressor,victim low,fall,87.4,82.9,+4.5,20
   in_aggressor,victim high,rise,163.7,157.8,+6.0,20
   in_aggressor,victim high,fall,130.4,126.5,+3.9,20
   in_victim,victim low,rise,122.9,121.6,+1.3,20
   in_victim,victim low,fall,87.4,82.9,+4.5,20
   in_victim,victim high,rise,163.7,157.8,+6.0,20
   in_victim,victim high,fall,130.4,126.5,+3.9,20
   out_aggressor,victim low,rise,116.9,114.4,+2.4,20
   out_aggressor,victim low,fall,140.2,138.9,+1.4,20
   out_aggressor,victim high,rise,99.5,98.4,+1.1,20
   out_aggressor,victim high,fall,113.1,116.2,-3.0,20
   out_victim,victim low,rise,200.2,193.8,+6.4,20
   out_victim,victim low,fall,232.4,228.0,+4.5,20
   out_victim,victim high,rise,175.2,171.6,+3.6,20
   out_victim,victim high,fall,188.3,189.1,-0.8,20

.. csv-table:: Claimed glitch peaks at slow
   :header: victim,held,neighbour's far node,closed form (mV),direct (mV),error (mV),bound (mV)

   bus_left,victim low,rise,91.3,89.5,+1.8,20
   bus_left,victim low,fall,108.2,109.1,-0.9,20
   bus_left,victim high,rise,73.2,73.5,-0.4,20
   bus_left,victim high,fall,84.2,83.5,+0.6,20
   bus_right,victim low,rise,91.3,89.5,+1.8,20
   bus_right,victim low,fall,108.2,109.1,-0.9,20
   bus_right,victim high,rise,73.2,73.5,-0.4,20
   bus_right,victim high,fall,84.2,83.5,+0.6,20
   core_aggressor,victim low,rise,94.7,91.4,+3.2,20
   core_aggressor,victim low,fall,113.6,113.9,-0.3,20
   core_aggressor,victim high,rise,72.2,72.3,-0.1,20
   core_aggressor,victim high,fall,82.5,81.0,+1.5,20
   core_victim,victim low,rise,210.4,196.6,+13.8,20
   core_victim,victim low,fall,258.4,254.0,+4.4,20
   core_victim,victim high,rise,178.8,173.0,+5.8,20
   core_victim,victim high,fall,186.7,178.2,+8.5,20
   in_aggressor,victim low,rise,99.0,100.2,-1.2,20
   in_aggressor,victim low,fall,70.8,63.7,+7.1,20
   in_aggressor,victim high,rise,135.3,130.3,+4.9,20
   in_aggressor,victim high,fall,108.5,101.3,+7.2,20
   in_victim,victim low,rise,99.0,100.2,-1.2,20
   in_victim,victim low,fall,70.8,63.7,+7.1,20
   in_victim,victim high,rise,135.3,130.3,+4.9,20
   in_victim,victim high,fall,108.5,101.3,+7.2,20
   out_aggressor,victim low,rise,89.8,90.4,-0.6,20
   out_aggressor,victim low,fall,108.1,108.3,-0.1,20
   out_aggressor,victim high,rise,75.6,75.7,-0.1,20
   out_aggressor,victim high,fall,83.6,85.3,-1.7,20
   out_victim,victim low,rise,184.4,174.2,+10.2,20
   out_victim,victim low,fall,213.3,210.5,+2.8,20
   out_victim,victim high,rise,158.9,156.3,+2.6,20
   out_victim,victim high,fall,166.1,166.5,-0.4,20

.. csv-table:: Claimed glitch peaks at fast
   :header: victim,held,neighbour's far node,closed form (mV),direct (mV),error (mV),bound (mV)

   bus_left,victim low,rise,150.2,147.1,+3.0,20
   bus_left,victim low,fall,173.4,171.3,+2.1,20
   bus_left,victim high,rise,135.6,133.7,+1.8,20
   bus_left,victim high,fall,154.6,152.4,+2.2,20
   bus_right,victim low,rise,150.2,147.1,+3.0,20
   bus_right,victim low,fall,173.4,171.3,+2.1,20
   bus_right,victim high,rise,135.6,133.7,+1.8,20
   bus_right,victim high,fall,154.6,152.4,+2.2,20
   core_aggressor,victim low,rise,135.1,128.3,+6.8,20
   core_aggressor,victim low,fall,156.6,152.2,+4.4,20
   core_aggressor,victim high,rise,116.5,111.6,+4.9,20
   core_aggressor,victim high,fall,132.0,126.8,+5.2,20
   core_victim,victim low,rise,228.6,215.3,+13.3,20
   core_victim,victim low,fall,264.6,255.7,+8.8,20
   core_victim,victim high,rise,199.7,190.5,+9.2,20
   core_victim,victim high,fall,215.0,204.2,+10.8,20
   in_aggressor,victim low,rise,162.4,160.9,+1.5,20
   in_aggressor,victim low,fall,121.3,115.5,+5.9,20
   in_aggressor,victim high,rise,190.3,185.3,+5.0,20
   in_aggressor,victim high,fall,155.0,149.8,+5.2,20
   in_victim,victim low,rise,162.4,160.9,+1.5,20
   in_victim,victim low,fall,121.3,115.5,+5.9,20
   in_victim,victim high,rise,190.3,185.3,+5.0,20
   in_victim,victim high,fall,155.0,149.8,+5.2,20
   out_aggressor,victim low,rise,136.6,138.0,-1.3,20
   out_aggressor,victim low,fall,157.7,156.0,+1.7,20
   out_aggressor,victim high,rise,130.4,127.9,+2.5,20
   out_aggressor,victim high,fall,141.8,142.6,-0.8,20
   out_victim,victim low,rise,205.3,205.3,-0.0,20
   out_victim,victim low,fall,231.4,226.8,+4.6,20
   out_victim,victim high,rise,194.1,191.5,+2.6,20
   out_victim,victim high,fall,206.6,202.7,+3.8,20

.. end of the part written by doc/closed_form_table.py

The misses that remain are in the in pair, one case at each corner (the same case twice, from either route). They lie within 0.6 ps of the bound. The driven input's recovery rate r is one figure for the whole edge, fitted over both the current-source phase of the level shifter's hv PMOS and the later part where it conducts like a resistance, and its prediction of a run at a third load misses that run's own 50% crossing of the stage node by 0.47 ps at typ on the pad's falling edge (in the ngspice runs of the test that predicts the stage node of sg13g2_IOPadIn at a third load, 0.096 pF, from the figures fitted at 0.024 pF and 0.24 pF), about the size of these misses beyond the bound. The level shifter's fitted hv law as the node's drive over the whole edge stands in ``signoff/pending`` (``plan:closed_form:driven_stage_law``).

Every glitch peak is claimed. 78 of the 96 closed-form peaks lie above their direct ones, and the largest errors are those of core_victim held low with its sg13g2_inv_8 neighbour rising (+13.3 to +14.6 mV). The cause of that bias is not established.

Study corner
~~~~~~~~~~~~

The figures below come from ``ebbxt closed-form`` and ``ebbxt closed-form-check`` of ``tests/cases/subvt_sample.toml`` at subvt, run at revision ``7393a97`` on a fresh build made by the study steps of ``ebbxt run`` (``ebbxt fit`` and ``ebbxt characterise`` at subvt, then the study route set's routes, pair runs, sign check, closed forms and check) on two cores. At 0.3 V the deltas are tens of nanoseconds, so every bound is 5% of the direct delta.

.. list-table:: Summary at subvt
   :header-rows: 1

   * - form
     - cases judged
     - claimed
     - worst claimed delta error (ns)
     - glitch peaks claimed
     - worst claimed glitch error (mV)
     - largest difference from the integration (% of the delay)
   * - the paper's law
     - 8
     - 2
     - -2.85 (core_victim/in_phase/rise)
     - 6 of 8
     - +12.9 (core_aggressor/victim_high/aggressor_rise)
     - 4.2e-9
   * - the drain-factor variant
     - 8
     - 3
     - +3.53 (core_victim/out_of_phase/rise)
     - 6 of 8
     - +11.1 (core_aggressor/victim_high/aggressor_rise)
     - 1.05e-3

.. list-table:: Aligned deltas at subvt, from the study steps at revision ``7393a97``
   :header-rows: 1

   * - victim
     - case
     - edge
     - direct (ns)
     - paper's law (ns)
     - error (ns)
     - variant (ns)
     - error (ns)
     - bound (ns)
   * - core_victim
     - in phase
     - rise
     - -87.03
     - -89.88
     - -2.85
     - -86.42
     - +0.61
     - 4.35
   * - core_victim
     - in phase
     - fall
     - -38.16
     - -37.00
     - +1.16
     - -36.41
     - +1.75
     - 1.91
   * - core_victim
     - out of phase
     - rise
     - +114.51
     - +153.43
     - +38.91 (miss)
     - +118.04
     - +3.53
     - 5.73
   * - core_victim
     - out of phase
     - fall
     - +23.68
     - +19.65
     - -4.03 (miss)
     - +25.67
     - +1.99 (miss)
     - 1.18
   * - core_aggressor
     - in phase
     - rise
     - -26.44
     - -23.97
     - +2.47 (miss)
     - -24.35
     - +2.09 (miss)
     - 1.32
   * - core_aggressor
     - in phase
     - fall
     - -11.03
     - -8.32
     - +2.72 (miss)
     - -8.39
     - +2.65 (miss)
     - 0.55
   * - core_aggressor
     - out of phase
     - rise
     - +56.61
     - +72.67
     - +16.07 (miss)
     - +65.75
     - +9.14 (miss)
     - 2.83
   * - core_aggressor
     - out of phase
     - fall
     - -2.05
     - -0.43
     - +1.62 (miss)
     - +0.57
     - +2.62 (miss)
     - 0.10

.. list-table:: Glitch peaks at subvt, from the same run
   :header-rows: 1

   * - victim
     - held
     - neighbour's far node
     - direct (mV)
     - paper's law (mV)
     - error (mV)
     - variant (mV)
     - error (mV)
   * - core_victim
     - victim low
     - rise
     - 23.0
     - 60.0
     - +37.0 (miss)
     - 58.5
     - +35.4 (miss)
   * - core_victim
     - victim low
     - fall
     - 19.2
     - 30.3
     - +11.1
     - 27.6
     - +8.4
   * - core_victim
     - victim high
     - rise
     - 100.9
     - 94.4
     - -6.5
     - 93.3
     - -7.5
   * - core_victim
     - victim high
     - fall
     - 25.3
     - 62.8
     - +37.5 (miss)
     - 59.7
     - +34.4 (miss)
   * - core_aggressor
     - victim low
     - rise
     - 8.2
     - 19.9
     - +11.7
     - 19.0
     - +10.7
   * - core_aggressor
     - victim low
     - fall
     - 7.5
     - 8.4
     - +0.8
     - 8.7
     - +1.1
   * - core_aggressor
     - victim high
     - rise
     - 33.8
     - 46.7
     - +12.9
     - 44.9
     - +11.1
   * - core_aggressor
     - victim high
     - fall
     - 9.8
     - 21.8
     - +12.0
     - 20.3
     - +10.5

Every case that misses stands in ``signoff/pending`` by name with its error and cause. The closed forms agree with the numerical integration of their own circuit to far inside its 0.5%, so the misses are the law's own error against ngspice. Three causes were found on this build.

.. list-table:: Causes of the misses at subvt
   :header-rows: 1

   * - cause
     - cases
     - figures that show it
   * - The paper's law holds no drain-voltage term. Its current is too low at the top of the swing and too high below the middle.
     - the paper's law on every out-of-phase case, and on core_aggressor in phase
     - the paper's law's delay errors of up to +17.07% (core_victim out of phase, rising input), against +1.42% with the variant, which claims that case
   * - A quiet neighbour, or a glitch case's held victim, pushed beyond its rail conducts exponentially with its source and drain swapped, while the law stays linear.
     - the variant on core_aggressor's falling input edge in phase and out of phase and on core_victim's out of phase, and both forms on the two glitch peaks beyond a rail
     - sg13g2_inv_8's rising far node lifts its held sg13g2_inv_4 neighbour 59 mV above its rail in the closed form and 23 mV in the quiet pair run, so the variant's quiet delay is 2.40 ns short. The glitch peaks beyond a rail are 58.5 mV and 59.7 mV in the variant against 23.0 mV and 25.3 mV
   * - The sub-linear law gamma Vds stands for a current that rises as 1 - exp(-Vds / Ut). It carries about 0.7 times the device's current at Vds = Ut and about 1.55 times at 4 Ut (sg13g2_inv_4's output stage at full gate drive).
     - the variant on core_aggressor's rising input edge, in phase and out of phase
     - the held neighbour of core_aggressor's quiet case dips 27.5 mV from its rail in the closed form and 19.2 mV in the pair run. Out of phase the neighbour ends its edge near 4 Ut, and the variant's delay error of +7.91 ns falls to +0.97 ns in a probe on the same build with a conductance that meets the sub-saturated current at 4 Ut

The core pair's aligned out-of-phase delta on core_aggressor's falling input edge is negative in the direct runs (-2.05 ns), and the sign check's row stands in ``signoff/pending`` (*Pair runs*, Study corner).

``tests/cases/subvt_ring.toml`` adds the three-route case to the core pair and is run outside CI, at revision ``7393a97`` on the build named above. Its core pair gives the figures above within 0.02 ns. Of the outer routes of the three-route case, which are mirrors, no delta is claimed by either form, and all eight of their glitch peaks are, in both forms (largest error +13.5 mV with the paper's law and +11.7 mV with the variant, both bus_left held high with its neighbour rising). bus_middle has two neighbours and no two-line form.

.. list-table:: Aligned deltas of bus_left (and bus_right, its mirror) at subvt, from the three-route study run outside CI at revision ``7393a97``
   :header-rows: 1

   * - victim
     - case
     - edge
     - direct (ns)
     - paper's law (ns)
     - error (ns)
     - variant (ns)
     - error (ns)
     - bound (ns)
   * - bus_left
     - in phase
     - rise
     - -34.25
     - -30.37
     - +3.89 (miss)
     - -31.11
     - +3.14 (miss)
     - 1.71
   * - bus_left
     - in phase
     - fall
     - -14.09
     - -10.64
     - +3.45 (miss)
     - -10.77
     - +3.32 (miss)
     - 0.70
   * - bus_left
     - out of phase
     - rise
     - +66.50
     - +78.64
     - +12.14 (miss)
     - +70.77
     - +4.27 (miss)
     - 3.32
   * - bus_left
     - out of phase
     - fall
     - -1.72
     - +0.49
     - +2.20 (miss)
     - +1.59
     - +3.31 (miss)
     - 0.09


The paper reports its errors on delays, not on deltas, against SPICE runs of its own sub-threshold buffers. Its figures are given here for comparison only and are never used as limits. Beside them stand the errors of ebbxt's delays at subvt in the run named above, over the rising and falling input edges of each route with its neighbour switching. The paper names its lines aggressor and victim, and here each route of the core pair is judged as a victim in turn, so the columns name the routes: core_aggressor is driven by sg13g2_inv_8 and core_victim by sg13g2_inv_4.

.. list-table:: The paper's own figures (its Section 4 and Conclusions) beside ebbxt's at subvt, average / largest error
   :header-rows: 1

   * - figure
     - the paper, aggressor
     - the paper, victim
     - ebbxt, the paper's law, core_aggressor
     - ebbxt, the paper's law, core_victim
     - ebbxt, the variant, core_aggressor
     - ebbxt, the variant, core_victim
   * - in-phase propagation delay (fast ramps)
     - 3.34% / 6.99%
     - 1.71% / 2.75%
     - 7.52% / 9.86%
     - 5.27% / 6.77%
     - 1.19% / 1.46%
     - 1.13% / 1.35%
   * - out-of-phase propagation delay (fast ramps)
     - 3.44% / 6.15%
     - 2% / 3.91%
     - 7.24% / 13.67%
     - 10.65% / 17.07%
     - 3.09% / 5.57%
     - 0.99% / 1.42%
   * - saturation-exit timing, in phase
     - 5.197% / 8.120%
     - 4.571% / 7.445%
     - not measured
     - not measured
     - not measured
     - not measured
   * - saturation-exit timing, out of phase
     - 4.257% / 9.827%
     - 4.613% / 7.662%
     - not measured
     - not measured
     - not measured
     - not measured

The direct runs measure no time at which a device leaves sub-saturation, so the exit timing is not compared.

Speed
-----

``benchmarks/closed_form_speed.py BUILD CORNER`` (``build`` and typ by default) times one delta of every victim with one neighbour by ngspice and by the closed forms, one victim after the other, and writes the fastest times, their ratio and the revision it ran at to ``build/benchmark/closed_form_speed.json``. The ngspice side runs the victim's quiet and aligned out-of-phase pair decks from ``build/runs/pairs`` three times. A pair deck holds both victim edges, so the two runs give two deltas and their time is halved. A victim whose circuit repeats another's runs the other's decks, as the pair runs do. The closed-form side computes the quiet and aligned out-of-phase cases of the rising victim edge five times. Each repeat starts from a new network that holds no case, receiver or stage file, so every repeat reads the stage files and solves the receivers, any quiet case that aligns the neighbour and both cases in full. The device fit and the route network are read, and the route members built from the kit's libraries, once before the timing.

.. list-table:: One delta at typ, run with ``taskset -c 7`` at revision ``4d33cc0``, on the build of ``ebbxt run`` at revision ``3c377d7`` with its route networks written again by ``ebbxt routes`` at revision ``5ac1d6a``
   :header-rows: 1

   * - victim
     - ngspice (s)
     - closed form (s)
     - ratio
   * - core_victim
     - 0.668
     - 0.0865
     - 7.7
   * - core_aggressor
     - 0.583
     - 0.0745
     - 7.8
   * - out_victim
     - 11.0
     - 0.0721
     - 152
   * - out_aggressor
     - 11.5
     - 0.0784
     - 147
   * - in_victim
     - 1.01
     - 1.23
     - 0.82
   * - in_aggressor
     - 0.926
     - 1.37
     - 0.68
   * - bus_left
     - 0.642
     - 0.0727
     - 8.8
   * - bus_right
     - 0.691
     - 0.0935
     - 7.4

The closed forms are Python with NumPy and SciPy. The routes of out_victim and out_aggressor end at sg13g2_IOPadOut4mA, and their ngspice runs take about 17 times as long as those of core_victim. A delta of in_victim or in_aggressor solves the pair 27 times, nine passes of the driven last-stage input in each of the quiet case, the out-of-phase case and the neighbour's quiet case that aligns it, so it takes longer than its ngspice runs.

``ebbxt closed-form`` computes the sample at the three corners in 20 s on one core (``taskset -c 7``) at revision ``4d33cc0``, and in 150 s at revision ``5ac1d6a``, both on the same build and in the same session.

``benchmarks/compare_forms.py REFERENCE RESULT`` compares two closed-form results case by case, every delay, transition and delta in ps, every glitch peak in mV and the order of both drivers, or the claims of two checks. It fails on a figure that has moved by more than 0.01 ps or 0.1 mV, on a changed order or claim, on a case that either file lacks and on a file that it cannot read. The results of revision ``4d33cc0`` at the three corners, against those of revision ``3c377d7`` on the same build, lie within 2.5e-7 ps of every delay, 4.6e-7 ps of every transition, 4.5e-7 ps of every delta and 2.7e-7 mV of every glitch peak, and every order, claim and miss is the same.

Not built yet
-------------

A three-line form for a victim with two neighbours (``plan:pairs:three_routes``) and the level shifter's fitted law as the drive of the driven last-stage input (``plan:closed_form:driven_stage_law``) stand in ``signoff/pending``.
