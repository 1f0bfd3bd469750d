Closed forms
============

The closed forms give the crosstalk delta of a route without a simulator run. They follow the reference paper's method (Dhiman and Chandel, Dynamic Crosstalk Analysis in Coupled Interconnects for Ultra-Low Power Applications, Sections 2 and 3 and Appendices 1 and 2): two CMOS drivers on capacitively coupled lumped RC lines, solved region by region while each driver's active transistor is first a current source and then a conductance. The text copy of the paper lost its equations, so the derivation below is written anew from the paper's circuit, regions and boundary conditions, with the strong-inversion currents of ``doc/device_fit.rst`` in place of the paper's sub-threshold currents.

``ebbxt closed-form ROUTESET`` computes every aligned quiet, in-phase and out-of-phase case of every victim with one neighbour, both victim edges, at every Liberty corner, and writes ``build/closed_form/CORNER/ROUTESET.json``. It reads the route network, the device fit, and the stage tables that ``ebbxt characterise`` writes, and never the pair runs. ``ebbxt closed-form-check ROUTESET`` then judges each delta against the direct pair runs (``doc/pairs.rst``). ``ebbxt run`` takes both steps after the sign check.

Circuit
-------

Each line k (the victim is line 1, its neighbour line 2) is the last stage of its driver, a near node, the route resistance and a far node. The same network is simulated by the pair runs, where the far node carries a real receiver instead of its capacitance.

.. list-table::
   :header-rows: 1

   * - symbol
     - meaning
     - taken from
   * - Vn_k, Vf_k
     - near (driver output) and far (receiver input) node voltages
     -
   * - R_k
     - route resistance
     - the route network, ``doc/routes.rst``
   * - C_k
     - far-node capacitance to ground: the route's ground capacitance, its couplings to routes outside the pair (grounded), and the receiver's input capacitance to 50% of its swing
     - the route network and the receiver's stage file
   * - Cc
     - coupling capacitance between the two far nodes
     - the route network
   * - Co_k
     - the driver's output capacitance on the near node
     - a small-signal run of the output stage's devices
   * - Cgd_k
     - the gate-drain feed-through capacitance of the output stage
     - the same run
   * - Vin_k(t)
     - the last stage's input, a straight ramp of full-swing time T_k over the stage supply VDD that crosses 50% at t = 0
     - the driver's stage table at the route's input transition
   * - I_k
     - the active transistor's current (the NMOS for a falling output, the PMOS for a rising one)
     - the fitted alpha-power law

Kirchhoff's current law at the four nodes gives

.. code-block:: text

   Co_k dVn_k/dt = -(Vn_k - Vf_k)/R_k + s_k I_k + Cgd_k dVin_k/dt
   C_1 dVf_1/dt + Cc (dVf_1/dt - dVf_2/dt) = (Vn_1 - Vf_1)/R_1
   C_2 dVf_2/dt + Cc (dVf_2/dt - dVf_1/dt) = (Vn_2 - Vf_2)/R_2

with s_k = -1 for a falling output and +1 for a rising one, and Vds the drain-source voltage of the active device (Vn for the NMOS, VDD - Vn for the PMOS). The inactive device of each inverter is left out, as in the paper. In matrix form, with x = (Vn_1, Vf_1, Vn_2, Vf_2),

.. code-block:: text

   C dx/dt = -G x + f(t)

where C holds the capacitances (Cc off the diagonal), G the route conductances and every driver conductance, and f(t) every source term. Within one region G is constant and f(t) is a sum of constant vectors and at most one term per driver of the form b (t - t_on)^alpha.

Driver model
------------

.. list-table::
   :header-rows: 1

   * - mode
     - when
     - current of the active device
   * - idle, off
     - before the ramp, and while Vin is below VT
     - none (the feed-through Cgd dVin/dt flows during the whole ramp)
   * - saturated, ramping
     - Vin ramps and Vds is above the saturation voltage
     - K (S (t - t_on))^alpha (1 + lambda Vds*), with S = VDD / T and Vds* frozen over the region
   * - saturated
     - after the ramp, Vds above the saturation voltage
     - K Vov^alpha (1 + lambda Vds), exact, since it is linear in Vds
   * - linear, ramping
     - the device left saturation while Vin still ramps (the slow order)
     - g Vds, with g the least-squares conductance of the linear-region law averaged over the region's stretch of the ramp
   * - linear
     - after the ramp, below the saturation voltage
     - the law's chord over the piece of drain voltage that holds Vds (three pieces)
   * - held
     - a quiet neighbour
     - g_hold (V_rail - Vn), with g_hold = 2 K Vov^alpha / Vdsat, the law's slope at Vds = 0

The law is the alpha-power law of Sakurai and Newton fitted in ``doc/device_fit.rst``, with Vov = Vgs - VT and the saturation voltage Vdsat = Pv Vov^(alpha/2). Below Vdsat the law is K Vov^alpha (1 + lambda Vds)(2 - x) x with x = Vds / Vdsat. The least-squares conductance of that law over 0 to Vdsat is

.. code-block:: text

   g(Vov) = K Vov^alpha / Vdsat (5/4 + 9/10 lambda Vdsat)

and its time average while Vov ramps from V_a to V_b follows from integrating the two powers of Vov in closed form. After the ramp the linear law is split at 2 Vdsat/3 and Vdsat/3, and each piece is replaced by its chord, so that the current is continuous at every edge, and the final state is the rail.

The (1 + lambda Vds) factor of a ramping saturated driver multiplies a time-varying current, so it is frozen: first at the region's starting Vds, then at the mean of the starting and ending Vds of that first solution, and the region is solved again. Two passes are taken.

Regions
-------

The events of a driver are its ramp start, the time t_on at which Vin crosses VT, the ramp end, its saturation exit (Vds falls to Vdsat(t)) and the edges between its linear pieces. A region lasts from one event of either driver to the next. The region order is therefore chosen per driver by its computed exit against its ramp end: in the fast order (the paper's Section 3) a driver is saturated through its whole ramp, leaves saturation after it, and ends in the coupled linear system; in the slow order (the paper's Appendices 1 and 2) it leaves saturation while its input still ramps. For two drivers the orders combine freely, so the paper's Regions 1 to 4 are the case in which both drivers are fast. An exit exactly at the ramp end is the boundary of the two orders, and the delay is continuous across it (a test).

Within a region, nodes without capacitance are eliminated by their own equations (a driver without output capacitance, which the tests use), and the rest is solved through the generalised eigenvalue problem G v = w C v. Since C is symmetric and positive definite and G symmetric, the decay rates w are real and not negative, and with V^T C V = I the modal coordinates y = V^T C x obey y' = -w y + V^T f(t). Each mode has the closed-form solution

.. code-block:: text

   y(t) = exp(-w h) y(t_a) + b0 (1 - exp(-w h)) / w + b1 [J(t - t_on) - exp(-w h) J(t_a - t_on)]
   J(u) = u^(alpha+1) / (alpha+1) 1F1(1; alpha+2; -w u)

with h = t - t_a the time into the region, b0 and b1 the modal weights of the constant and the power term, and 1F1 Kummer's confluent hypergeometric function, which gives the integral of exp(-w(u - s)) s^alpha from 0 to u. With w = 0 the constant term is b0 h and J(u) is u^(alpha+1)/(alpha+1). When every driver is linear or held, the last region runs to infinity, and the paper's Region 4, the coupled linear system through its two eigenvalues, is the special case without output capacitance.

Each crossing (a saturation exit, a piece edge, a far node at a threshold) is found by bracketing inside the region that holds it: the region is sampled at 65 points (an open-ended region at steps doubling from 0.1 ps, 60 times), the first sample past the level brackets the root, and Brent's method finds it to 1e-9 ns. A crossing that lies in no region is an error, and so is a region count above 16.

Cases
-----

.. list-table::
   :header-rows: 1

   * - case
     - victim
     - neighbour
   * - quiet
     - switching
     - held by its on device on the rail its input keeps (input low, as in the pair runs)
   * - in phase
     - switching
     - switching so that its far node moves the same way, aligned at t = 0
   * - out of phase
     - switching
     - switching so that its far node moves the other way, aligned at t = 0

The sense of the neighbour's edge comes from the same table of cases that the pair runs read (``ebbxt/cases.py``). Both last-stage inputs cross 50% at t = 0, which is the alignment of the pair runs. The victim's delay is the stage table's arrival (from the driver's input at 50% to its last stage's input at 50%) plus the far node's crossing of the receiver library's input threshold. Its transition is taken at the driver library's slew thresholds, like the pair runs' far-node transition. The delta of a case is its delay minus the quiet delay of the same edge, so the stage arrival cancels.

The receiver's input capacitance depends on how fast its input moves, so it is read from the receiver's input table at the transition that the line alone gives, with its couplings grounded: a first solution with the capacitance at the table's fastest point gives that transition at the receiver library's slew thresholds.

Inputs from the project's runs
------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - run
     - file
   * - VT, K, alpha, lambda, Pv of each output-stage device
     - the device sweeps of ``ebbxt fit``
     - ``build/fit/CORNER.json``
   * - stage arrival and ramp against the cell's input transition
     - single-cell transient runs without coupling at the cell's characterisation input transitions and smallest load, saving the last stage's input (A of an inverter, Xleveldown.padres_n of sg13g2_IOPadIn)
     - ``build/stages/CORNER/CELL.json`` (``stage``)
   * - receiver input capacitance to 50% of its swing
     - the same runs: the charge from the ramp's start to the input's 50% crossing over half the swing
     - the same file (``input``)
   * - Co and Cgd of the output stage
     - an AC run at 100 MHz of the output stage's two devices with their netlist parameters: Co is the drain's capacitance with the gate held, averaged over the drain at its starting rail, a quarter of the swing from it and 50%, with the gate at its final level; Cgd is the gate-to-drain transcapacitance averaged over the gate at 25%, 50% and 75% with the drain at its starting rail
     - the same file (``output_stage``)

The stage files are written by ``ebbxt characterise`` for every characterised cell; a cell whose output is not driven by one NMOS and one PMOS (the output pads) has only its input table.

Check against the direct runs
-----------------------------

.. list-table::
   :header-rows: 1

   * - bound
     - limit
   * - closed-form delta against the direct delta of the same case
     - within 5% of the direct delta or 2 ps, whichever is larger

Every aligned in-phase and out-of-phase case of every victim with one neighbour is judged, on both victim edges and at every Liberty corner. A case within the bound is claimed. A case that misses is left out of the claimed set and stands in ``signoff/pending`` by name (``closed_form:ROUTESET/CORNER/VICTIM/CASE/EDGE``) with its measured error, and ``ebbxt closed-form-check`` fails on any miss that the pending list does not name, and on any pending row of a checked corner under which no case misses. The delay error and the far-node transition error of every case, quiet included, are reported beside the delta. Every comparison is written to ``build/closed_form/CORNER/ROUTESET.check.json``.

A victim with two neighbours (``bus_middle`` in the sample) is not described by the two-line form. It is recorded under ``not_two_line`` in the result and stays in ``signoff/pending`` as ``plan:pairs:three_routes`` until a three-line form is built.

Results
-------

The tables below are from ``build/closed_form/CORNER/ring_sample.check.json`` of ``ebbxt run`` on a clean clone of revision ``15dd0b9``, written out by ``doc/closed_form_table.py``. Errors are closed form minus direct run. ``in_victim`` and ``in_aggressor`` are the same route twice, and so are ``bus_left`` and ``bus_right``, so their figures repeat.

.. list-table:: Summary
   :header-rows: 1

   * - corner
     - cases
     - claimed
     - worst claimed delta error (ps)
     - size of the delay error, median / largest (ps)
     - size of the transition error, median / largest (ps)
   * - typ
     - 32
     - 23
     - +1.80 (core_aggressor/in_phase/fall)
     - 1.8 / 16.4
     - 7.1 / 32.5
   * - slow
     - 32
     - 24
     - +2.37 (out_victim/out_of_phase/rise)
     - 3.3 / 28.5
     - 5.4 / 60.9
   * - fast
     - 32
     - 25
     - -1.62 (in_aggressor/in_phase/fall)
     - 0.8 / 7.3
     - 3.8 / 18.0

.. list-table:: Deltas of every judged case
   :header-rows: 1

   * - corner
     - victim
     - case
     - edge
     - closed form (ps)
     - direct (ps)
     - error (ps)
     - bound (ps)
     - claimed
   * - typ
     - bus_left
     - in phase
     - rise
     - -7.5
     - -8.2
     - +0.7
     - 2.0
     - yes
   * - typ
     - bus_left
     - in phase
     - fall
     - -9.3
     - -10.2
     - +0.9
     - 2.0
     - yes
   * - typ
     - bus_left
     - out of phase
     - rise
     - +6.8
     - +6.5
     - +0.3
     - 2.0
     - yes
   * - typ
     - bus_left
     - out of phase
     - fall
     - +14.4
     - +13.9
     - +0.4
     - 2.0
     - yes
   * - typ
     - bus_right
     - in phase
     - rise
     - -7.5
     - -8.2
     - +0.7
     - 2.0
     - yes
   * - typ
     - bus_right
     - in phase
     - fall
     - -9.3
     - -10.2
     - +0.9
     - 2.0
     - yes
   * - typ
     - bus_right
     - out of phase
     - rise
     - +6.8
     - +6.5
     - +0.3
     - 2.0
     - yes
   * - typ
     - bus_right
     - out of phase
     - fall
     - +14.4
     - +13.9
     - +0.4
     - 2.0
     - yes
   * - typ
     - core_aggressor
     - in phase
     - rise
     - -7.3
     - -8.4
     - +1.2
     - 2.0
     - yes
   * - typ
     - core_aggressor
     - in phase
     - fall
     - -8.5
     - -10.3
     - +1.8
     - 2.0
     - yes
   * - typ
     - core_aggressor
     - out of phase
     - rise
     - +5.4
     - +5.0
     - +0.4
     - 2.0
     - yes
   * - typ
     - core_aggressor
     - out of phase
     - fall
     - +9.7
     - +9.8
     - -0.1
     - 2.0
     - yes
   * - typ
     - core_victim
     - in phase
     - rise
     - -23.3
     - -24.3
     - +0.9
     - 2.0
     - yes
   * - typ
     - core_victim
     - in phase
     - fall
     - -28.6
     - -29.4
     - +0.9
     - 2.0
     - yes
   * - typ
     - core_victim
     - out of phase
     - rise
     - +34.9
     - +35.7
     - -0.8
     - 2.0
     - yes
   * - typ
     - core_victim
     - out of phase
     - fall
     - +47.6
     - +49.1
     - -1.5
     - 2.5
     - yes
   * - typ
     - in_aggressor
     - in phase
     - rise
     - -19.9
     - -22.5
     - +2.6
     - 2.0
     - no
   * - typ
     - in_aggressor
     - in phase
     - fall
     - -35.8
     - -33.2
     - -2.6
     - 2.0
     - no
   * - typ
     - in_aggressor
     - out of phase
     - rise
     - -1.2
     - +2.9
     - -4.1
     - 2.0
     - no
   * - typ
     - in_aggressor
     - out of phase
     - fall
     - +47.6
     - +39.2
     - +8.4
     - 2.0
     - no
   * - typ
     - in_victim
     - in phase
     - rise
     - -19.9
     - -22.5
     - +2.6
     - 2.0
     - no
   * - typ
     - in_victim
     - in phase
     - fall
     - -35.8
     - -33.2
     - -2.6
     - 2.0
     - no
   * - typ
     - in_victim
     - out of phase
     - rise
     - -1.2
     - +2.9
     - -4.1
     - 2.0
     - no
   * - typ
     - in_victim
     - out of phase
     - fall
     - +47.6
     - +39.2
     - +8.4
     - 2.0
     - no
   * - typ
     - out_aggressor
     - in phase
     - rise
     - -9.2
     - -9.9
     - +0.7
     - 2.0
     - yes
   * - typ
     - out_aggressor
     - in phase
     - fall
     - -12.1
     - -13.1
     - +1.0
     - 2.0
     - yes
   * - typ
     - out_aggressor
     - out of phase
     - rise
     - +9.2
     - +8.8
     - +0.4
     - 2.0
     - yes
   * - typ
     - out_aggressor
     - out of phase
     - fall
     - +19.2
     - +19.0
     - +0.1
     - 2.0
     - yes
   * - typ
     - out_victim
     - in phase
     - rise
     - -36.3
     - -36.8
     - +0.5
     - 2.0
     - yes
   * - typ
     - out_victim
     - in phase
     - fall
     - -47.1
     - -47.7
     - +0.6
     - 2.4
     - yes
   * - typ
     - out_victim
     - out of phase
     - rise
     - +58.3
     - +55.0
     - +3.2
     - 2.8
     - no
   * - typ
     - out_victim
     - out of phase
     - fall
     - +81.7
     - +82.7
     - -1.0
     - 4.1
     - yes
   * - slow
     - bus_left
     - in phase
     - rise
     - -10.7
     - -10.9
     - +0.2
     - 2.0
     - yes
   * - slow
     - bus_left
     - in phase
     - fall
     - -13.2
     - -14.0
     - +0.8
     - 2.0
     - yes
   * - slow
     - bus_left
     - out of phase
     - rise
     - +10.4
     - +9.7
     - +0.7
     - 2.0
     - yes
   * - slow
     - bus_left
     - out of phase
     - fall
     - +18.5
     - +17.3
     - +1.3
     - 2.0
     - yes
   * - slow
     - bus_right
     - in phase
     - rise
     - -10.7
     - -10.9
     - +0.2
     - 2.0
     - yes
   * - slow
     - bus_right
     - in phase
     - fall
     - -13.2
     - -14.0
     - +0.8
     - 2.0
     - yes
   * - slow
     - bus_right
     - out of phase
     - rise
     - +10.4
     - +9.7
     - +0.7
     - 2.0
     - yes
   * - slow
     - bus_right
     - out of phase
     - fall
     - +18.5
     - +17.3
     - +1.3
     - 2.0
     - yes
   * - slow
     - core_aggressor
     - in phase
     - rise
     - -8.4
     - -9.5
     - +1.2
     - 2.0
     - yes
   * - slow
     - core_aggressor
     - in phase
     - fall
     - -10.4
     - -11.4
     - +1.0
     - 2.0
     - yes
   * - slow
     - core_aggressor
     - out of phase
     - rise
     - +7.5
     - +6.6
     - +0.9
     - 2.0
     - yes
   * - slow
     - core_aggressor
     - out of phase
     - fall
     - +13.3
     - +12.0
     - +1.3
     - 2.0
     - yes
   * - slow
     - core_victim
     - in phase
     - rise
     - -33.9
     - -34.9
     - +1.0
     - 2.0
     - yes
   * - slow
     - core_victim
     - in phase
     - fall
     - -41.5
     - -42.5
     - +1.0
     - 2.1
     - yes
   * - slow
     - core_victim
     - out of phase
     - rise
     - +60.3
     - +62.1
     - -1.9
     - 3.1
     - yes
   * - slow
     - core_victim
     - out of phase
     - fall
     - +74.5
     - +76.5
     - -2.1
     - 3.8
     - yes
   * - slow
     - in_aggressor
     - in phase
     - rise
     - -32.2
     - -34.4
     - +2.2
     - 2.0
     - no
   * - slow
     - in_aggressor
     - in phase
     - fall
     - -56.4
     - -52.9
     - -3.5
     - 2.6
     - no
   * - slow
     - in_aggressor
     - out of phase
     - rise
     - -5.4
     - +2.0
     - -7.4
     - 2.0
     - no
   * - slow
     - in_aggressor
     - out of phase
     - fall
     - +71.2
     - +62.2
     - +9.0
     - 3.1
     - no
   * - slow
     - in_victim
     - in phase
     - rise
     - -32.2
     - -34.4
     - +2.2
     - 2.0
     - no
   * - slow
     - in_victim
     - in phase
     - fall
     - -56.4
     - -52.9
     - -3.5
     - 2.6
     - no
   * - slow
     - in_victim
     - out of phase
     - rise
     - -5.4
     - +2.0
     - -7.4
     - 2.0
     - no
   * - slow
     - in_victim
     - out of phase
     - fall
     - +71.2
     - +62.2
     - +9.0
     - 3.1
     - no
   * - slow
     - out_aggressor
     - in phase
     - rise
     - -14.0
     - -14.4
     - +0.5
     - 2.0
     - yes
   * - slow
     - out_aggressor
     - in phase
     - fall
     - -17.2
     - -18.6
     - +1.4
     - 2.0
     - yes
   * - slow
     - out_aggressor
     - out of phase
     - rise
     - +13.5
     - +12.9
     - +0.6
     - 2.0
     - yes
   * - slow
     - out_aggressor
     - out of phase
     - fall
     - +24.3
     - +23.1
     - +1.2
     - 2.0
     - yes
   * - slow
     - out_victim
     - in phase
     - rise
     - -60.9
     - -62.3
     - +1.4
     - 3.1
     - yes
   * - slow
     - out_victim
     - in phase
     - fall
     - -73.7
     - -75.2
     - +1.5
     - 3.8
     - yes
   * - slow
     - out_victim
     - out of phase
     - rise
     - +100.4
     - +98.1
     - +2.4
     - 4.9
     - yes
   * - slow
     - out_victim
     - out of phase
     - fall
     - +126.7
     - +128.5
     - -1.8
     - 6.4
     - yes
   * - fast
     - bus_left
     - in phase
     - rise
     - -7.0
     - -7.7
     - +0.7
     - 2.0
     - yes
   * - fast
     - bus_left
     - in phase
     - fall
     - -8.3
     - -9.1
     - +0.8
     - 2.0
     - yes
   * - fast
     - bus_left
     - out of phase
     - rise
     - +7.0
     - +6.7
     - +0.3
     - 2.0
     - yes
   * - fast
     - bus_left
     - out of phase
     - fall
     - +11.1
     - +10.7
     - +0.4
     - 2.0
     - yes
   * - fast
     - bus_right
     - in phase
     - rise
     - -7.0
     - -7.7
     - +0.7
     - 2.0
     - yes
   * - fast
     - bus_right
     - in phase
     - fall
     - -8.3
     - -9.1
     - +0.8
     - 2.0
     - yes
   * - fast
     - bus_right
     - out of phase
     - rise
     - +7.0
     - +6.7
     - +0.3
     - 2.0
     - yes
   * - fast
     - bus_right
     - out of phase
     - fall
     - +11.1
     - +10.7
     - +0.4
     - 2.0
     - yes
   * - fast
     - core_aggressor
     - in phase
     - rise
     - -6.9
     - -7.7
     - +0.8
     - 2.0
     - yes
   * - fast
     - core_aggressor
     - in phase
     - fall
     - -7.8
     - -9.0
     - +1.2
     - 2.0
     - yes
   * - fast
     - core_aggressor
     - out of phase
     - rise
     - +5.3
     - +4.9
     - +0.4
     - 2.0
     - yes
   * - fast
     - core_aggressor
     - out of phase
     - fall
     - +6.6
     - +7.1
     - -0.5
     - 2.0
     - yes
   * - fast
     - core_victim
     - in phase
     - rise
     - -20.8
     - -21.3
     - +0.5
     - 2.0
     - yes
   * - fast
     - core_victim
     - in phase
     - fall
     - -23.3
     - -24.4
     - +1.1
     - 2.0
     - yes
   * - fast
     - core_victim
     - out of phase
     - rise
     - +24.9
     - +25.1
     - -0.2
     - 2.0
     - yes
   * - fast
     - core_victim
     - out of phase
     - fall
     - +31.7
     - +31.6
     - +0.1
     - 2.0
     - yes
   * - fast
     - in_aggressor
     - in phase
     - rise
     - -12.2
     - -14.6
     - +2.4
     - 2.0
     - no
   * - fast
     - in_aggressor
     - in phase
     - fall
     - -23.2
     - -21.6
     - -1.6
     - 2.0
     - yes
   * - fast
     - in_aggressor
     - out of phase
     - rise
     - +1.7
     - +3.7
     - -2.1
     - 2.0
     - no
   * - fast
     - in_aggressor
     - out of phase
     - fall
     - +33.3
     - +27.8
     - +5.6
     - 2.0
     - no
   * - fast
     - in_victim
     - in phase
     - rise
     - -12.2
     - -14.6
     - +2.4
     - 2.0
     - no
   * - fast
     - in_victim
     - in phase
     - fall
     - -23.2
     - -21.6
     - -1.6
     - 2.0
     - yes
   * - fast
     - in_victim
     - out of phase
     - rise
     - +1.7
     - +3.7
     - -2.1
     - 2.0
     - no
   * - fast
     - in_victim
     - out of phase
     - fall
     - +33.3
     - +27.8
     - +5.6
     - 2.0
     - no
   * - fast
     - out_aggressor
     - in phase
     - rise
     - -8.7
     - -9.2
     - +0.6
     - 2.0
     - yes
   * - fast
     - out_aggressor
     - in phase
     - fall
     - -10.4
     - -11.1
     - +0.7
     - 2.0
     - yes
   * - fast
     - out_aggressor
     - out of phase
     - rise
     - +9.2
     - +8.9
     - +0.3
     - 2.0
     - yes
   * - fast
     - out_aggressor
     - out of phase
     - fall
     - +13.8
     - +14.5
     - -0.7
     - 2.0
     - yes
   * - fast
     - out_victim
     - in phase
     - rise
     - -25.7
     - -26.3
     - +0.6
     - 2.0
     - yes
   * - fast
     - out_victim
     - in phase
     - fall
     - -31.0
     - -31.5
     - +0.5
     - 2.0
     - yes
   * - fast
     - out_victim
     - out of phase
     - rise
     - +40.1
     - +37.4
     - +2.7
     - 2.0
     - no
   * - fast
     - out_victim
     - out of phase
     - fall
     - +52.2
     - +52.4
     - -0.2
     - 2.6
     - yes

Most misses are in the in pair, at every corner. The closed form takes the last stage's input of sg13g2_IOPadIn as a straight ramp from the single-cell stage table, but that net (Xleveldown.padres_n) is driven by the pad's level shifter, which is weak, so the stage's own gate-drain capacitance feeds the coupled output back into it. In the pair runs at typ, after the pad's falling edge, the net's 70% crossing lies 0.419 ns after the pad's 50% crossing in the quiet run, 0.442 ns in phase and 0.395 ns out of phase, while its 50% crossing moves by under 1 ps (read from the raw files of ``runs/pairs/typ/in_victim``). Its rise is not straight either: the four 20% steps from 10% to 90% take 65, 69, 92 and 175 ps in the quiet run. A closed form that models the level shifter's drive would be needed to claim these cases.

The remaining misses are ``out_victim`` out of phase on its rising input edge. The law's error dominates elsewhere: a quasi-static numerical integration of the same circuit at typ, with a table of the kit device's own current from a dense DC grid of sg13g2_inv_4's devices, matched the direct deltas of ``core_victim`` within 1.2 ps, while the same integration with a law of the fitted form fitted with relative residuals to that grid missed its out-of-phase deltas by 2.6 ps and 3.5 ps (scripts run outside the project while this document was written, not part of CI).

The paper reports its errors on delays, not on deltas, against SPICE runs of a 65 nm predictive model in sub-threshold. They are given here for comparison only and are never used as limits.

.. list-table:: The paper's own figures (its Section 4 and Conclusions)
   :header-rows: 1

   * - figure
     - aggressor
     - victim
   * - in-phase propagation delay, average / largest error (fast ramps)
     - 3.34% / 6.99%
     - 1.71% / 2.75%
   * - out-of-phase propagation delay, average / largest error (fast ramps)
     - 3.44% / 6.15%
     - 2% / 3.91%
   * - saturation-exit timing, average / largest error, in phase
     - 5.197% / 8.120%
     - 4.571% / 7.445%
   * - saturation-exit timing, average / largest error, out of phase
     - 4.257% / 9.827%
     - 4.613% / 7.662%

Speed
-----

``benchmarks/closed_form_speed.py`` runs, one after the other on one core, the quiet and aligned out-of-phase pair decks of ``core_victim`` at typ from ``build/runs/pairs`` three times, and the closed form of the same two cases twenty times, and takes the fastest of each. A pair deck holds both victim edges, so the two runs give two deltas and their time is halved. With ``taskset -c 7`` at revision ``15dd0b9`` on this machine, after ``ebbxt run`` on a clean clone of that revision, the ngspice runs took 1.52 s for one delta and the closed form 0.033 s, a ratio of 46. The closed form is Python with NumPy and SciPy.

Not built yet
-------------

The sub-threshold version with the paper's current law (``plan:closed_form:subthreshold``), the glitch peak from the coupled system (``plan:closed_form:glitch``), a three-line form for a victim with two neighbours (``plan:pairs:three_routes``), and the closed forms at the sub-threshold study corner (``plan:study:subvt``) stand in ``signoff/pending``.
